* ls: differential-to-CMOS level shifter, ring output (swinging down from vdd by 0.25-0.4 V,
* common mode about vdd - 0.15 to 0.2 V) to a full-swing CMOS ck; ck rises when inp rises.
* Stage 1: NMOS pair (gates near vdd, so strongly on) with PMOS diode loads in parallel with a
*          weaker cross-coupled PMOS pair: the diodes drop the common mode to about one PMOS Vgs
*          below vdd, near an inverter's trip point; the cross-coupled pair's negative conductance
*          lifts the gain to about 1.3 (0.25 V in, 0.33 V out, tt) without latching (2 of 3 fins).
* Stage 2: a pseudo-differential inverter on each side, tied by cross-coupled inverters, so the two
*          sides switch together at the differential zero crossing: that holds the duty near 50 %
*          whatever the stage-1 common mode is against the trip point.
* Stage 3: a second inverter pair, again cross-coupled; side n gives ck, side p drives an equal dummy.
* Loads the ring with one 4-fin NMOS gate per side.
.subckt ls inp inn ck vdd vss
* stage 1: inp rises -> dp falls, dn rises
nin1 dp inp tail vss nmos_lvt l=20n nfin=4   $ input, 4 fins: gm for ~120 uA pair current; 0.23 fF seen by the ring (tt, 4 GHz)
nin2 dn inn tail vss nmos_lvt l=20n nfin=4   $ input, matched to nin1
ntl tail vdd vss vss nmos_lvt l=40n nfin=6   $ tail, gate at vdd, 2x length: a resistor-like tail near 120 uA that rejects ring common mode
npl1 dp dp vdd vdd pmos_lvt l=20n nfin=3     $ diode load: sets output common mode one PMOS Vgs below vdd, near the inverter trip point
npl2 dn dn vdd vdd pmos_lvt l=20n nfin=3     $ diode load, matched to npl1
npc1 dp dn vdd vdd pmos_lvt l=20n nfin=2     $ cross-coupled load, 2 fins against the diode's 3: gain up, never a latch
npc2 dn dp vdd vdd pmos_lvt l=20n nfin=2     $ cross-coupled load, matched to npc1
* stage 2: dp -> xp, dn -> xn (inp rises -> xp rises, xn falls)
nap xp dp vss vss nmos_lvt l=20n nfin=2      $ 2 fins, and 2 in the PMOS: trip point a little under vdd/2, at the stage-1 common mode
npap xp dp vdd vdd pmos_lvt l=20n nfin=2      $ 2 fins (3 gave 48.5 % duty at 0.25 V swing: trip point above the stage-1 common mode)
nan xn dn vss vss nmos_lvt l=20n nfin=2      $ matched to nap
npan xn dn vdd vdd pmos_lvt l=20n nfin=2      $ matched to npap
nxa xp xn vss vss nmos_lvt l=20n nfin=1      $ cross-coupled pair, 1 fin: pulls xp, xn complementary at the crossing
npxa xp xn vdd vdd pmos_lvt l=20n nfin=1      $ weak enough (half the main inverter's PMOS) not to latch
nxb xn xp vss vss nmos_lvt l=20n nfin=1      $ cross-coupled pair, other half
npxb xn xp vdd vdd pmos_lvt l=20n nfin=1      $ as npxa
* stage 3: xn -> ck (ck rises when inp rises), xp -> yp (dummy of equal load)
nbn ck xn vss vss nmos_lvt l=20n nfin=4      $ drives div input + buffer input + 2 fF wire (about 4 fF)
npbn ck xn vdd vdd pmos_lvt l=20n nfin=5      $ PMOS 5 fins for equal edges
nbp yp xp vss vss nmos_lvt l=20n nfin=4      $ matched to nbn, keeps side p's load equal
npbp yp xp vdd vdd pmos_lvt l=20n nfin=5      $ matched to npbn
nyc ck yp vss vss nmos_lvt l=20n nfin=1      $ output cross-coupling, 1 fin: aligns ck with its complement
npyc ck yp vdd vdd pmos_lvt l=20n nfin=1      $ as nyc
nyd yp ck vss vss nmos_lvt l=20n nfin=1      $ other half
npyd yp ck vdd vdd pmos_lvt l=20n nfin=1      $ as nyd
cyp yp vss {3f*cap_scale}                    $ dummy load on yp equal to ck's external load (div + buffer input + wire)
* local wire load on every internal net
cw1 tail vss {wire_local}
cw2 dp vss {wire_local}
cw3 dn vss {wire_local}
cw4 xp vss {wire_local}
cw5 xn vss {wire_local}
cw6 yp vss {wire_local}
.ends ls
