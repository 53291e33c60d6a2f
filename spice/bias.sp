* bias: bias generator. Mirrors the one 10 uA reference (iref) to the pump (ncp, x trim code)
* and to the band DAC (ndac); drives vmid = vdd/2 from an ideal divider.
*
* Reference: iref enters node iref (the cascode gate line), falls through rcas to vg (the mirror
* gate line) and through the stack nmcr over nmmr (4 units). One unit = nmos_lvt l=100n nfin=2,
* 2.5 uA, moderate inversion.
* ncp: 31 mirror units share one drain node xn: 16 fixed + binary legs of 1, 2, 4, 8 units whose
*   gates are switched between vg and vss by icp0..icp3; I_ncp = 2.5 uA x (16 + code), 40 to
*   77.5 uA, 60 uA at code 8. One regulated cascode (nmcn, driven by the amplifier nma*) carries
*   the sum to ncp and holds xn at the reference drain xr, so every unit sees the reference's
*   Vgs and Vds whatever ncp does: code 15 stays within 1 % down to ncp = 0.18 V at every corner, where
*   a plain cascode leaves its weak-inversion saturation region at 125 C (see the design notes).
* ndac: 4 units under a plain cascode (gate on iref), 10 uA; ndac sits 0.35 V and more above vss.
* bias_en = 0 pulls every output mirror gate, the regulated cascode gate and the ndac cascode
* gate to vss and holds xn at vdd; the amplifier (7.5 uA) and vmid stay on.
*
* Known limit (trim range): the plan asks trim steps <= 6 % and a range >= 2:1. 16 + code gives
* 16..31 units: range 1.94:1, first step 6.25 %. With four binary legs over a fixed base no
* weighting meets both (sums S_k <= 2.06 S_(k-1) + 0.06 B give at most 1.96:1); a geometric
* 15-leg thermometer would. This is the linear 16 + code first cut.
.subckt bias iref bias_en icp0 icp1 icp2 icp3 ncp ndac vmid vdd vss

* ---- reference stack: 4 units carry the 10 uA of iref ----
rcas iref vg {5k*res_scale}                      $ 50 mV of cascode gate lift: puts xr near 0.1-0.15 V, mirror saturated
nmcr vg iref xr vss nmos_lvt l=40n nfin=4 m=4    $ reference cascode, weak inversion (0.6 uA/fin): low Vgs, xr low
nmmr xr vg vss vss nmos_lvt l=100n nfin=2 m=4    $ reference mirror, 4 units; l=100n for output resistance and low flicker
cvg vg vss {1p*cap_scale}                        $ holds the mirror gate line against leg switching kicks
ccas iref vss {1p*cap_scale}                     $ holds the cascode gate line

* ---- ncp mirror units, drains common at xn ----
nmm16 xn g16 vss vss nmos_lvt l=100n nfin=2 m=16 $ 16 fixed units = 40 uA
nmm1 xn g1 vss vss nmos_lvt l=100n nfin=2 m=1    $ 1 unit = 2.5 uA (icp0)
nmm2 xn g2 vss vss nmos_lvt l=100n nfin=2 m=2    $ 2 units = 5 uA (icp1)
nmm4 xn g4 vss vss nmos_lvt l=100n nfin=2 m=4    $ 4 units = 10 uA (icp2)
nmm8 xn g8 vss vss nmos_lvt l=100n nfin=2 m=8    $ 8 units = 20 uA (icp3)
* ---- regulated cascode ----
nmcn ncp vc xn vss nmos_slvt l=20n nfin=4 m=24   $ 96 fins, 0.8 uA/fin at 77.5 uA: slvt in weak inversion keeps vc <= 0.36 V, inside the amplifier's swing
* amplifier: PMOS pair (inputs near 0.1-0.15 V), NMOS mirror load; vc falls when xn rises
nmap1 ad xr at vdd pmos_rvt l=100n nfin=2 m=4    $ input on xr, 2.5 uA on 8 fins (offset sigma about 10 mV, 5 uA tail); rvt and l=100n lift the tail node (0.41-0.51 V) so vc (0.23-0.36 V) has room: lvt l=40n left the pair near triode at 125 C, gain 5
nmap2 vc xn at vdd pmos_rvt l=100n nfin=2 m=4    $ input on xn
nman1 ad ad vss vss nmos_lvt l=100n nfin=2 m=2   $ mirror load, diode side, 2.5 uA: ad 0.26-0.33 V, near the vc the cascode needs, so the systematic offset stays small
nman2 vc ad vss vss nmos_lvt l=100n nfin=2 m=2   $ mirror load, output side
nmat at pb vdd vdd pmos_lvt l=100n nfin=4 m=2    $ tail 5 uA
nmab pb pb vdd vdd pmos_lvt l=100n nfin=4        $ tail mirror diode
nmbl pb vg vss vss nmos_lvt l=100n nfin=2        $ one unit (2.5 uA) feeds the tail diode (tail = 2x); stays on with bias_en = 0 so no amplifier node floats (switched off, the off-state op failed at -40 C)
ccc vc vss {0.2p*cap_scale}                      $ dominant pole: GBW about gm/Cc = 60 MHz, xn pole in the GHz
nmvc vc enb vss vss nmos_lvt l=20n nfin=2        $ pulls the cascode gate to vss when disabled
nmxn xn en1 vdd vdd pmos_rvt l=40n nfin=1        $ holds xn at vdd when disabled (floating, the off-state op fails at ss -40 C; at vss, the slvt cascode leaks 1.3-1.9 uA at 125 C); rvt l=40n: leaks little into xn when on

* ---- ndac: 4 units under a plain cascode ----
nmmd xd vg vss vss nmos_lvt l=100n nfin=2 m=4    $ 4 units = 10 uA
nmcd ndac gcd xd vss nmos_lvt l=40n nfin=4 m=4   $ cascode, same unit as the reference's
npsd gcd enb iref vdd pmos_lvt l=20n nfin=2      $ pass from the cascode gate line: Vsg = V(iref) >= 0.35 V; no dc current
nnsd gcd enb vss vss nmos_lvt l=20n nfin=2       $ pulls the cascode gate to vss when disabled

* ---- enable: enb = not bias_en, en1 = bias_en buffered ----
nien_p enb bias_en vdd vdd pmos_lvt l=20n nfin=2 $ minimum inverters, static control
nien_n enb bias_en vss vss nmos_lvt l=20n nfin=2             $ as nien_p
nie1_p en1 enb vdd vdd pmos_lvt l=20n nfin=2                 $ as nien_p
nie1_n en1 enb vss vss nmos_lvt l=20n nfin=2                 $ as nien_p
* fixed leg gate: transmission gate from vg, pulldown when disabled
ntg16n g16 en1 vg vss nmos_lvt l=20n nfin=2      $ passes vg (0.3-0.36 V) with Vgs >= 0.3 V
ntg16p g16 enb vg vdd pmos_lvt l=20n nfin=2      $ PMOS half of the gate
npd16 g16 enb vss vss nmos_lvt l=20n nfin=2      $ off: gate to vss
* bit k: sbk = nand(bias_en, icpk), sk = not sbk; gate gk = vg when sk, vss otherwise
nna0_pa sb0 bias_en vdd vdd pmos_lvt l=20n nfin=2 $ NAND2, minimum size
nna0_pb sb0 icp0 vdd vdd pmos_lvt l=20n nfin=2               $ as nna0_pa
nna0_na sb0 bias_en na0 vss nmos_lvt l=20n nfin=2            $ as nna0_pa
nna0_nb na0 icp0 vss vss nmos_lvt l=20n nfin=2               $ as nna0_pa
nin0_p s0 sb0 vdd vdd pmos_lvt l=20n nfin=2                  $ as nna0_pa
nin0_n s0 sb0 vss vss nmos_lvt l=20n nfin=2                  $ as nna0_pa
ntg1n g1 s0 vg vss nmos_lvt l=20n nfin=2                     $ as nna0_pa
ntg1p g1 sb0 vg vdd pmos_lvt l=20n nfin=2                    $ as nna0_pa
npd1 g1 sb0 vss vss nmos_lvt l=20n nfin=2                    $ as nna0_pa
nna1_pa sb1 bias_en vdd vdd pmos_lvt l=20n nfin=2            $ as nna0_pa
nna1_pb sb1 icp1 vdd vdd pmos_lvt l=20n nfin=2               $ as nna0_pa
nna1_na sb1 bias_en na1 vss nmos_lvt l=20n nfin=2            $ as nna0_pa
nna1_nb na1 icp1 vss vss nmos_lvt l=20n nfin=2               $ as nna0_pa
nin1_p s1 sb1 vdd vdd pmos_lvt l=20n nfin=2                  $ as nna0_pa
nin1_n s1 sb1 vss vss nmos_lvt l=20n nfin=2                  $ as nna0_pa
ntg2n g2 s1 vg vss nmos_lvt l=20n nfin=2                     $ as nna0_pa
ntg2p g2 sb1 vg vdd pmos_lvt l=20n nfin=2                    $ as nna0_pa
npd2 g2 sb1 vss vss nmos_lvt l=20n nfin=2                    $ as nna0_pa
nna2_pa sb2 bias_en vdd vdd pmos_lvt l=20n nfin=2            $ as nna0_pa
nna2_pb sb2 icp2 vdd vdd pmos_lvt l=20n nfin=2               $ as nna0_pa
nna2_na sb2 bias_en na2 vss nmos_lvt l=20n nfin=2            $ as nna0_pa
nna2_nb na2 icp2 vss vss nmos_lvt l=20n nfin=2               $ as nna0_pa
nin2_p s2 sb2 vdd vdd pmos_lvt l=20n nfin=2                  $ as nna0_pa
nin2_n s2 sb2 vss vss nmos_lvt l=20n nfin=2                  $ as nna0_pa
ntg4n g4 s2 vg vss nmos_lvt l=20n nfin=2                     $ as nna0_pa
ntg4p g4 sb2 vg vdd pmos_lvt l=20n nfin=2                    $ as nna0_pa
npd4 g4 sb2 vss vss nmos_lvt l=20n nfin=2                    $ as nna0_pa
nna3_pa sb3 bias_en vdd vdd pmos_lvt l=20n nfin=2            $ as nna0_pa
nna3_pb sb3 icp3 vdd vdd pmos_lvt l=20n nfin=2               $ as nna0_pa
nna3_na sb3 bias_en na3 vss nmos_lvt l=20n nfin=2            $ as nna0_pa
nna3_nb na3 icp3 vss vss nmos_lvt l=20n nfin=2               $ as nna0_pa
nin3_p s3 sb3 vdd vdd pmos_lvt l=20n nfin=2                  $ as nna0_pa
nin3_n s3 sb3 vss vss nmos_lvt l=20n nfin=2                  $ as nna0_pa
ntg8n g8 s3 vg vss nmos_lvt l=20n nfin=2                     $ as nna0_pa
ntg8p g8 sb3 vg vdd pmos_lvt l=20n nfin=2                    $ as nna0_pa
npd8 g8 sb3 vss vss nmos_lvt l=20n nfin=2                    $ as nna0_pa

* ---- vmid: ideal divider, Thevenin 1 kOhm x res_scale (<= 1.2 kOhm at ss), 122 uW at tt ----
rmidt vdd vmid {2k*res_scale}                    $ upper half
rmidb vmid vss {2k*res_scale}                    $ lower half

* ---- wire loads on every internal net ----
cw_vg vg vss {wire_local}
cw_xr xr vss {wire_local}
cw_xn xn vss {wire_local}
cw_xd xd vss {wire_local}
cw_vc vc vss {wire_local}
cw_ad ad vss {wire_local}
cw_at at vss {wire_local}
cw_pb pb vss {wire_local}
cw_gcd gcd vss {wire_local}
cw_g16 g16 vss {wire_local}
cw_g1 g1 vss {wire_local}
cw_g2 g2 vss {wire_local}
cw_g4 g4 vss {wire_local}
cw_g8 g8 vss {wire_local}
cw_enb enb vss {wire_local}
cw_en1 en1 vss {wire_local}
cw_sb0 sb0 vss {wire_local}
cw_sb1 sb1 vss {wire_local}
cw_sb2 sb2 vss {wire_local}
cw_sb3 sb3 vss {wire_local}
cw_s0 s0 vss {wire_local}
cw_s1 s1 vss {wire_local}
cw_s2 s2 vss {wire_local}
cw_s3 s3 vss {wire_local}
cw_na0 na0 vss {wire_local}
cw_na1 na1 vss {wire_local}
cw_na2 na2 vss {wire_local}
cw_na3 na3 vss {wire_local}
.ends bias
