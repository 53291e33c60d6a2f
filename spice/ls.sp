* ls: differential-to-CMOS level shifter, the ring's outputs (each side 0.16-0.30 V peak to peak,
* its top 2-42 mV under vdd) to a full-swing CMOS ck; ck rises when inp rises.
* Stage 1: a DC-coupled NMOS pair, degenerated, with resistor loads and a current-source tail: the
*          only thing the ring sees (one 6-fin NMOS gate a side), a buffer between the ring and the
*          coupling below, so the ring's load holds no resistor, capacitor or slow node. Gain about
*          0.7 differential at 4 GHz; linear loads and the tail keep dp + dn steady, so each side
*          carries the differential signal on a flat common mode (diode loads gave each side a 2f
*          ripple that moved the duty when each side is sliced at its own mean).
* Stage 2: each side AC-coupled into a self-biased inverter (a resistor from its output to its
*          input): stage 1's offset and common mode and the inverter's own threshold drop out; the
*          resistor sets the mean of ep to that of ap, so what is left of the inverter's threshold
*          offset is divided by about (pi x ap's amplitude + vdd). The coupling node's time constant
*          is R x (C + the inverter's input), about 0.3 ns at tt while the inverter is driven out of
*          its linear range (start-up), far less on signal (R / (1 + A)).
* Stage 3: a pseudo-differential inverter on each side, tied by cross-coupled inverters, so the two
*          sides switch together; its trip points against stage 2's are the largest share of the
*          seeded spread left, hence its size.
* Stage 4: a second inverter pair, again cross-coupled; side n gives ck, side p drives an equal dummy.
.subckt ls inp inn ck vdd vss
* stage 1: inp rises -> dp falls, dn rises
rbias vdd nb {12k*res_scale}                 $ local bias: about 20 uA into the diode below (no bias port)
nbd nb nb vss vss nmos_lvt l=40n nfin=2      $ bias diode, 2 fins, 2x length: the tail's mirror reference
ntl tail nb vss vss nmos_lvt l=40n nfin=8    $ tail, 4x the diode: about 70 uA at tt; a current source rather than a gate at vdd, so the ring's common-mode ripple stays off dp, dn
nin1 dp inp sp vss nmos_lvt l=20n nfin=6     $ input, 6 fins (the first cut's 4): gm against the degeneration; its offset is blocked at stage 2 (10 mV at the input moves the duty 0.1 points)
nin2 dn inn sn vss nmos_lvt l=20n nfin=6     $ input, matched to nin1
rsp sp tail {2k*res_scale}                   $ degeneration, 2 k: the pair stays nearer linear over the ring's swing, so an input offset leaves each side's waveform symmetric (4x less duty per mV than without)
rsn sn tail {2k*res_scale}                   $ matched to rsp
rlp vdd dp {5k*res_scale}                    $ linear load, 5 k: dp near 0.52 V (the pair's drain headroom); its pole with the coupling below near 4-5 GHz
rln vdd dn {5k*res_scale}                    $ matched to rlp
* stage 2: dp -> ap -> ep (ep rises when inp rises); dn -> an -> en
ccp dp ap {8f*cap_scale}                     $ coupling, 8 fF: with 30 k, settled from the ring's start within the duty bench's window at ss (12 fF and 40 k were not)
ccn dn an {8f*cap_scale}                     $ matched to ccp
n2pn ep ap vss vss nmos_lvt l=20n nfin=8     $ self-biased inverter, 8 fins: 12 added Miller capacitance at ap and lost swing; 4 left more threshold offset
n2pp ep ap vdd vdd pmos_lvt l=20n nfin=8     $ PMOS 8 fins, as strong as the NMOS: trip point near vdd/2
n2nn en an vss vss nmos_lvt l=20n nfin=8     $ matched to n2pn
n2np en an vdd vdd pmos_lvt l=20n nfin=8     $ matched to n2pp
rfp ep ap {30k*res_scale}                    $ feedback, 30 k: holds ap's mean at ep's; 30 k x 10 fF is 0.3 ns out of the linear range, 30 k / (1 + A) on signal
rfn en an {30k*res_scale}                    $ matched to rfp
* stage 3: ep -> xn, en -> xp (inp rises -> xn falls, xp rises)
nap xn ep vss vss nmos_lvt l=20n nfin=12     $ 12 fins: its trip point against stage 2's sets most of the spread left (3 fins: about 1.6x the seeded sigma)
npap xn ep vdd vdd pmos_lvt l=20n nfin=12    $ 12 fins, as strong as the NMOS
nan xp en vss vss nmos_lvt l=20n nfin=12     $ matched to nap
npan xp en vdd vdd pmos_lvt l=20n nfin=12    $ matched to npap
nxa xp xn vss vss nmos_lvt l=20n nfin=3      $ cross-coupled pair, 3 fins: pulls xp, xn complementary at the crossing
npxa xp xn vdd vdd pmos_lvt l=20n nfin=3     $ a quarter of the main inverter: does not latch
nxb xn xp vss vss nmos_lvt l=20n nfin=3      $ cross-coupled pair, other half
npxb xn xp vdd vdd pmos_lvt l=20n nfin=3     $ as npxa
* stage 4: xn -> ck (ck rises when inp rises), xp -> yp (dummy of equal load)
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
cw1 tail vss {wire_local}
cw2 dp vss {wire_local}
cw3 dn vss {wire_local}
cw4 sp vss {wire_local}
cw5 sn vss {wire_local}
cw6 nb vss {wire_local}
cw7 ap vss {wire_local}
cw8 an vss {wire_local}
cw9 ep vss {wire_local}
cw10 en vss {wire_local}
cw11 xp vss {wire_local}
cw12 xn vss {wire_local}
cw13 yp vss {wire_local}
.ends ls
