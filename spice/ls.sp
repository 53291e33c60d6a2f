* ls: differential-to-CMOS level shifter, the ring's outputs (each side 0.16-0.30 V peak to peak,
* its top 2-42 mV under vdd) to a full-swing CMOS ck; ck rises when inp rises.
* Stage 1 (FC-6): each side AC-coupled into a self-biased inverter (a resistor from its output to
*          its input): the inverter sits at its own trip point, so the ring's common mode drops out,
*          and most of the inverter's own threshold offset with it; the crossing is the ring side's
*          mean. The DC-coupled NMOS pair it replaces held its trip point against the ring's common
*          mode: ck 48.7-50.1 % over the corners driven by the ring, and its 4-fin pair's offset
*          (14 mV sigma) gave 40-60 % over seeds 1-4 at tt (docs/design-notes.md, ls and div).
* Stage 2: a pseudo-differential inverter on each side, tied by cross-coupled inverters, so the two
*          sides switch together.
* Stage 3: a second inverter pair, again cross-coupled; side n gives ck, side p drives an equal dummy.
* Load on the ring against the NMOS pair's: the ring at a fixed current runs 0.23-0.65 % faster at
* tt and ss, 0.19-0.24 % slower at ff (open: docs/design-notes.md, ls and div).
.subckt ls inp inn ck vdd vss
* stage 1: inp rises -> ap rises -> dp falls; inn falls -> dn rises
cca inp ap {12f*cap_scale}                   $ coupling, 12 fF: most of the ring's swing reaches ap against the inverter's input (gate and the resistor's Miller current), which the ring sees through it
ccb inn an {12f*cap_scale}                   $ matched to cca
n1pn dp ap vss vss nmos_lvt l=20n nfin=8     $ self-biased inverter, 8 fins: the feedback leaves part of its threshold offset (7 mV sigma), the largest share of the seeded spread; 12 loaded the ring more than the first cut at ff
n1pp dp ap vdd vdd pmos_lvt l=20n nfin=8     $ PMOS 8 fins, as strong as the NMOS: trip point near vdd/2
n1nn dn an vss vss nmos_lvt l=20n nfin=8     $ matched to n1pn
n1np dn an vdd vdd pmos_lvt l=20n nfin=8     $ matched to n1pp
rfp dp ap {30k*res_scale}                    $ feedback: holds ap at the inverter's trip point; 30 k x 12 fF = 0.36 ns, settled within the ring's own start and high-pass well under 1 GHz
rfn dn an {30k*res_scale}                    $ matched to rfp
* stage 2: dp -> xp, dn -> xn (inp rises -> xp rises, xn falls)
nap xp dp vss vss nmos_lvt l=20n nfin=2      $ 2 fins: dp swings rail to rail; its trip point's offset is the spread's second share, but 3 fins loaded the ring more at ff (through stage 1)
npap xp dp vdd vdd pmos_lvt l=20n nfin=2     $ 2 fins, as strong as the NMOS
nan xn dn vss vss nmos_lvt l=20n nfin=2      $ matched to nap
npan xn dn vdd vdd pmos_lvt l=20n nfin=2     $ matched to npap
nxa xp xn vss vss nmos_lvt l=20n nfin=1      $ cross-coupled pair, 1 fin: pulls xp, xn complementary at the crossing
npxa xp xn vdd vdd pmos_lvt l=20n nfin=1     $ weak (half the main inverter): 2 fins made the seeded spread wider
nxb xn xp vss vss nmos_lvt l=20n nfin=1      $ cross-coupled pair, other half
npxb xn xp vdd vdd pmos_lvt l=20n nfin=1     $ as npxa
* stage 3: xn -> ck (ck rises when inp rises), xp -> yp (dummy of equal load)
nbn ck xn vss vss nmos_lvt l=20n nfin=4      $ drives div input + buffer input + 2 fF wire (about 4 fF)
npbn ck xn vdd vdd pmos_lvt l=20n nfin=5     $ PMOS 5 fins for equal edges
nbp yp xp vss vss nmos_lvt l=20n nfin=4      $ matched to nbn, keeps side p's load equal
npbp yp xp vdd vdd pmos_lvt l=20n nfin=5     $ matched to npbn
nyc ck yp vss vss nmos_lvt l=20n nfin=1      $ output cross-coupling, 1 fin: aligns ck with its complement
npyc ck yp vdd vdd pmos_lvt l=20n nfin=1     $ as nyc
nyd yp ck vss vss nmos_lvt l=20n nfin=1      $ other half
npyd yp ck vdd vdd pmos_lvt l=20n nfin=1     $ as nyd
cyp yp vss {3f*cap_scale}                    $ dummy load on yp equal to ck's external load (div + buffer input + wire)
* local wire load on every internal net
cw1 ap vss {wire_local}
cw2 an vss {wire_local}
cw3 dp vss {wire_local}
cw4 dn vss {wire_local}
cw5 xp vss {wire_local}
cw6 xn vss {wire_local}
cw7 yp vss {wire_local}
.ends ls
