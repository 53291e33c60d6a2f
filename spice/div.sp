* div: static CMOS divide by 6 (sel1 sel0 = 00), 7 (01), 8 (10 and 11).
* A synchronous switched Johnson counter q0..q3, all flops on ck, one complex gate a flop input:
*   d0 = not(q3.m78 + q2.m67)                                (AOI22, the mode gate)
*   d1 = q0,  d2 = q1.(q0 + q2),  d3 = q2                    (d2: AOI21 on the flops' complements)
*   /8: m78 = 1, m67 = 0: d0 = not q3, 8 states 0000 1000 1100 1110 1111 0111 0011 0001
*   /7: m78 = 1, m67 = 1: d0 = not(q2 + q3), 7 states (1111 skipped)
*   /6: m78 = 0, m67 = 1: d0 = not q2, 6 states 1000 1100 1110 0111 0011 0001
* Self-correcting: d2 = q1 on every legal state (q1 = 1 there only in 1100 1110 1111 0111, which all
* have q0 or q2 set); it differs only in 0100 and 0101 (q1 a lone 1), where it clears q2, and so it
* breaks the second Johnson cycle (0100 1010 1101 0110 1011 0101 0010 1001) a plain counter keeps.
* A Python enumeration of these equations over the 16 states (run while designing, not kept as a
* bench): each state reaches its mode's cycle within 5 ck cycles at /8 and 2 at /6 and /7, and no
* illegal state cycles even if the mode changes at every q0 rise. benches/div_modes.py starts the
* transistors in each illegal state. The complements are the slave nodes s10 s11 s12 (s1x = not qx,
* one NOR ahead of qx), so d2 is one gate and no inverter is added.
* The critical path is flop clock-to-q, one AOI22 and the setup of flop 0; there is no carry chain.
* Every mode passes through 1000 (q0 rising) once a period: that is the terminal count; q0 falls
* 3 (/6, /7) or 4 (/8) ck cycles later, mid-period.
* Mode register (FC-4): sel0 and sel1 themselves are registered, decoded only after the flops:
*   latch F (open while q0 is high, or in reset) and latch G (open while q0 is low) sample sel at
*   q0's fall, the mid-period point; latch H (open while q0 is high) takes G at q0's rise, the
*   terminal count. So sel is sampled at one safe point and taken at the next terminal count: an F
*   that closes on a moving sel has the whole low half of q0's period (3 or 4 ck periods) to settle
*   before H opens, and H's output moves only just after a q0 rise, two ck cycles before the first
*   state that reads it (1110). Decoded after H: m67 = not sel1, m78 = sel0 or sel1: every pair of
*   register bits is a legal mode, so no capture, half-old or half-new, can stop the counter.
*   Order of the latch clocks (gate delays after the q0 edge): at q0's fall H (q0/q0b, 0 and 1)
*   closes before G (q0b/q0d, 1 and 2) opens; at q0's rise G is shut (at 2) when F (ca/cab, a NAND
*   and an inverter: 2 and 3) starts to open, and F's new value still has F's gate and inverter to
*   pass. At q0's fall F closes a gate or two after G opens: sel may pass F and G then, which moves
*   G only at q0's fall, with H shut. F is open in reset and G is open while q0 is low (reset holds
*   q0 low): the first q0 rise after div_rst_n rises loads sel as it stood at the release.
* fb = q0 retimed by flop f on ck: one rising edge a period, delay from ck = one clock-to-q.
* div_rst_n = 0 clears q0..q3 and fb (master and slave of each flop); after release the first ck
* edge gives 1000 and the next raises fb. The mode latches have no reset: any state of theirs decodes
* to a legal mode and the first q0 rise loads them.
* Flop: transmission-gate master-slave, master transparent while ck is low; clocked (tristate)
* keepers, so no gate fights a keeper; NAND (rst_n) in the master, NOR (rst) in the slave.
.subckt div ck sel0 sel1 div_rst_n fb vdd vss
* ---- clock and reset buffers ----
nckbn ckb ck vss vss nmos_lvt l=20n nfin=3     $ ckb: 3/4 fins drive 5 flops (6 fins each) + the ckd inverter; one small gate on ck
nckbp ckb ck vdd vdd pmos_lvt l=20n nfin=4     $ PMOS 4 fins for equal edges
nckdn ckd ckb vss vss nmos_lvt l=20n nfin=3    $ ckd: same load as ckb, same size
nckdp ckd ckb vdd vdd pmos_lvt l=20n nfin=4    $ as nckbp
nrsn rst div_rst_n vss vss nmos_lvt l=20n nfin=1   $ rst: static, 1 fin is enough
nrsp rst div_rst_n vdd vdd pmos_lvt l=20n nfin=1   $ as nrsn
nrnn rstn rst vss vss nmos_lvt l=20n nfin=1    $ rstn: static, 1 fin
nrnp rstn rst vdd vdd pmos_lvt l=20n nfin=1    $ as nrnn
* ---- d0 = not(q3.m78 + q2.m67): the one gate in the counter loop ----
nga1 d0 q3 ga vss nmos_lvt l=20n nfin=2        $ q3 on top (input next to output is the late one), 2 fins each in the stack
nga2 ga m78 vss vss nmos_lvt l=20n nfin=2      $ static mode input at the bottom
ngb1 d0 q2 gb vss nmos_lvt l=20n nfin=2        $ q2 branch, as nga1
ngb2 gb m67 vss vss nmos_lvt l=20n nfin=2      $ as nga2
ngp1 gp q3 vdd vdd pmos_lvt l=20n nfin=3       $ PMOS (q3 | m78) over (q2 | m67): 3 fins each for a 2-stack rise
ngp2 gp m78 vdd vdd pmos_lvt l=20n nfin=3      $ as ngp1
ngp3 d0 q2 gp vdd pmos_lvt l=20n nfin=3        $ as ngp1
ngp4 d0 m67 gp vdd pmos_lvt l=20n nfin=3       $ as ngp1
* ---- d2 = q1.(q0 + q2) = not(s11 + s10.s12): the self-correcting term, off the critical loop ----
nha1 d2 s12 ha vss nmos_lvt l=20n nfin=2        $ s10.s12 branch, 2-stack: 2 fins each; d2 has a NOR delay of slack over d0
nha2 ha s10 vss vss nmos_lvt l=20n nfin=2       $ as nha1
nhb d2 s11 vss vss nmos_lvt l=20n nfin=1        $ s11 alone pulls d2 low: 1 fin matches the 2-fin 2-stack
nhp1 hp s11 vdd vdd pmos_lvt l=20n nfin=2       $ PMOS s11 over (s10 | s12): 2 fins each, d2 only drives flop 2's master transmission gate
nhp2 d2 s10 hp vdd pmos_lvt l=20n nfin=2        $ as nhp1
nhp3 d2 s12 hp vdd pmos_lvt l=20n nfin=2        $ as nhp1
* ---- flop 0: d0 -> q0 ----
nt0n m10 ckb d0 vss nmos_lvt l=20n nfin=2      $ master gate, 2+2 fins: fast enough for the loop path, small clock load
nt0p m10 ckd d0 vdd pmos_lvt l=20n nfin=2      $ as nt0n
na0n1 m20 m10 xa0 vss nmos_lvt l=20n nfin=2    $ master NAND with rstn, 2-stack: 2 fins each
na0n2 xa0 rstn vss vss nmos_lvt l=20n nfin=2   $ as na0n1
na0p1 m20 m10 vdd vdd pmos_lvt l=20n nfin=2    $ NAND pull-up, 2 fins
na0p2 m20 rstn vdd vdd pmos_lvt l=20n nfin=1   $ reset pull-up, static: 1 fin
nk0p1 kp0 m20 vdd vdd pmos_lvt l=20n nfin=1    $ master keeper, on while ck is high: 1 fin, only holds
nk0p2 m10 ckb kp0 vdd pmos_lvt l=20n nfin=1    $ as nk0p1
nk0n2 m10 ckd kn0 vss nmos_lvt l=20n nfin=1    $ as nk0p1
nk0n1 kn0 m20 vss vss nmos_lvt l=20n nfin=1    $ as nk0p1
ns0n s10 ckd m20 vss nmos_lvt l=20n nfin=2     $ slave gate, open while ck is high, 2+2 fins
ns0p s10 ckb m20 vdd pmos_lvt l=20n nfin=2     $ as ns0n
no0p1 yp0 rst vdd vdd pmos_lvt l=20n nfin=3    $ slave NOR with rst, 2-stack PMOS: 3 fins each
no0p2 q0 s10 yp0 vdd pmos_lvt l=20n nfin=3     $ as no0p1
no0n1 q0 s10 vss vss nmos_lvt l=20n nfin=2     $ NOR pull-down, 2 fins
no0n2 q0 rst vss vss nmos_lvt l=20n nfin=1     $ reset pull-down, static: 1 fin
nl0p1 lp0 q0 vdd vdd pmos_lvt l=20n nfin=1     $ slave keeper, on while ck is low: 1 fin
nl0p2 s10 ckd lp0 vdd pmos_lvt l=20n nfin=1    $ as nl0p1
nl0n2 s10 ckb ln0 vss nmos_lvt l=20n nfin=1    $ as nl0p1
nl0n1 ln0 q0 vss vss nmos_lvt l=20n nfin=1     $ as nl0p1
* ---- flop 1: q0 -> q1 (same sizes as flop 0); q1 itself only holds the slave, s11 is read ----
nt1n m11 ckb q0 vss nmos_lvt l=20n nfin=2      $ as flop 0
nt1p m11 ckd q0 vdd pmos_lvt l=20n nfin=2      $ as flop 0
na1n1 m21 m11 xa1 vss nmos_lvt l=20n nfin=2    $ as flop 0
na1n2 xa1 rstn vss vss nmos_lvt l=20n nfin=2   $ as flop 0
na1p1 m21 m11 vdd vdd pmos_lvt l=20n nfin=2    $ as flop 0
na1p2 m21 rstn vdd vdd pmos_lvt l=20n nfin=1   $ as flop 0
nk1p1 kp1 m21 vdd vdd pmos_lvt l=20n nfin=1    $ as flop 0
nk1p2 m11 ckb kp1 vdd pmos_lvt l=20n nfin=1    $ as flop 0
nk1n2 m11 ckd kn1 vss nmos_lvt l=20n nfin=1    $ as flop 0
nk1n1 kn1 m21 vss vss nmos_lvt l=20n nfin=1    $ as flop 0
ns1n s11 ckd m21 vss nmos_lvt l=20n nfin=2     $ as flop 0
ns1p s11 ckb m21 vdd pmos_lvt l=20n nfin=2     $ as flop 0
no1p1 yp1 rst vdd vdd pmos_lvt l=20n nfin=3    $ as flop 0
no1p2 q1 s11 yp1 vdd pmos_lvt l=20n nfin=3     $ as flop 0
no1n1 q1 s11 vss vss nmos_lvt l=20n nfin=2     $ as flop 0
no1n2 q1 rst vss vss nmos_lvt l=20n nfin=1     $ as flop 0
nl1p1 lp1 q1 vdd vdd pmos_lvt l=20n nfin=1     $ as flop 0
nl1p2 s11 ckd lp1 vdd pmos_lvt l=20n nfin=1    $ as flop 0
nl1n2 s11 ckb ln1 vss nmos_lvt l=20n nfin=1    $ as flop 0
nl1n1 ln1 q1 vss vss nmos_lvt l=20n nfin=1     $ as flop 0
* ---- flop 2: d2 -> q2 ----
nt2n m12 ckb d2 vss nmos_lvt l=20n nfin=2      $ as flop 0
nt2p m12 ckd d2 vdd pmos_lvt l=20n nfin=2      $ as flop 0
na2n1 m22 m12 xa2 vss nmos_lvt l=20n nfin=2    $ as flop 0
na2n2 xa2 rstn vss vss nmos_lvt l=20n nfin=2   $ as flop 0
na2p1 m22 m12 vdd vdd pmos_lvt l=20n nfin=2    $ as flop 0
na2p2 m22 rstn vdd vdd pmos_lvt l=20n nfin=1   $ as flop 0
nk2p1 kp2 m22 vdd vdd pmos_lvt l=20n nfin=1    $ as flop 0
nk2p2 m12 ckb kp2 vdd pmos_lvt l=20n nfin=1    $ as flop 0
nk2n2 m12 ckd kn2 vss nmos_lvt l=20n nfin=1    $ as flop 0
nk2n1 kn2 m22 vss vss nmos_lvt l=20n nfin=1    $ as flop 0
ns2n s12 ckd m22 vss nmos_lvt l=20n nfin=2     $ as flop 0
ns2p s12 ckb m22 vdd pmos_lvt l=20n nfin=2     $ as flop 0
no2p1 yp2 rst vdd vdd pmos_lvt l=20n nfin=3    $ as flop 0
no2p2 q2 s12 yp2 vdd pmos_lvt l=20n nfin=3     $ as flop 0
no2n1 q2 s12 vss vss nmos_lvt l=20n nfin=2     $ as flop 0
no2n2 q2 rst vss vss nmos_lvt l=20n nfin=1     $ as flop 0
nl2p1 lp2 q2 vdd vdd pmos_lvt l=20n nfin=1     $ as flop 0
nl2p2 s12 ckd lp2 vdd pmos_lvt l=20n nfin=1    $ as flop 0
nl2n2 s12 ckb ln2 vss nmos_lvt l=20n nfin=1    $ as flop 0
nl2n1 ln2 q2 vss vss nmos_lvt l=20n nfin=1     $ as flop 0
* ---- flop 3: q2 -> q3 ----
nt3n m13 ckb q2 vss nmos_lvt l=20n nfin=2      $ as flop 0
nt3p m13 ckd q2 vdd pmos_lvt l=20n nfin=2      $ as flop 0
na3n1 m23 m13 xa3 vss nmos_lvt l=20n nfin=2    $ as flop 0
na3n2 xa3 rstn vss vss nmos_lvt l=20n nfin=2   $ as flop 0
na3p1 m23 m13 vdd vdd pmos_lvt l=20n nfin=2    $ as flop 0
na3p2 m23 rstn vdd vdd pmos_lvt l=20n nfin=1   $ as flop 0
nk3p1 kp3 m23 vdd vdd pmos_lvt l=20n nfin=1    $ as flop 0
nk3p2 m13 ckb kp3 vdd pmos_lvt l=20n nfin=1    $ as flop 0
nk3n2 m13 ckd kn3 vss nmos_lvt l=20n nfin=1    $ as flop 0
nk3n1 kn3 m23 vss vss nmos_lvt l=20n nfin=1    $ as flop 0
ns3n s13 ckd m23 vss nmos_lvt l=20n nfin=2     $ as flop 0
ns3p s13 ckb m23 vdd pmos_lvt l=20n nfin=2     $ as flop 0
no3p1 yp3 rst vdd vdd pmos_lvt l=20n nfin=3    $ as flop 0
no3p2 q3 s13 yp3 vdd pmos_lvt l=20n nfin=3     $ as flop 0
no3n1 q3 s13 vss vss nmos_lvt l=20n nfin=2     $ as flop 0
no3n2 q3 rst vss vss nmos_lvt l=20n nfin=1     $ as flop 0
nl3p1 lp3 q3 vdd vdd pmos_lvt l=20n nfin=1     $ as flop 0
nl3p2 s13 ckd lp3 vdd pmos_lvt l=20n nfin=1    $ as flop 0
nl3n2 s13 ckb ln3 vss nmos_lvt l=20n nfin=1    $ as flop 0
nl3n1 ln3 q3 vss vss nmos_lvt l=20n nfin=1     $ as flop 0
* ---- flop f: q0 -> fb, the retiming flop on ck; its NOR drives the fb port ----
ntfn m1f ckb q0 vss nmos_lvt l=20n nfin=2      $ as flop 0
ntfp m1f ckd q0 vdd pmos_lvt l=20n nfin=2      $ as flop 0
nafn1 m2f m1f xaf vss nmos_lvt l=20n nfin=2    $ as flop 0
nafn2 xaf rstn vss vss nmos_lvt l=20n nfin=2   $ as flop 0
nafp1 m2f m1f vdd vdd pmos_lvt l=20n nfin=2    $ as flop 0
nafp2 m2f rstn vdd vdd pmos_lvt l=20n nfin=1   $ as flop 0
nkfp1 kpf m2f vdd vdd pmos_lvt l=20n nfin=1    $ as flop 0
nkfp2 m1f ckb kpf vdd pmos_lvt l=20n nfin=1    $ as flop 0
nkfn2 m1f ckd knf vss nmos_lvt l=20n nfin=1    $ as flop 0
nkfn1 knf m2f vss vss nmos_lvt l=20n nfin=1    $ as flop 0
nsfn s1f ckd m2f vss nmos_lvt l=20n nfin=2     $ as flop 0
nsfp s1f ckb m2f vdd pmos_lvt l=20n nfin=2     $ as flop 0
nofp1 ypf rst vdd vdd pmos_lvt l=20n nfin=4    $ NOR PMOS 4 fins each: fb rises into the 1 fF wire and the PFD input in about one gate delay
nofp2 fb s1f ypf vdd pmos_lvt l=20n nfin=4     $ as nofp1
nofn1 fb s1f vss vss nmos_lvt l=20n nfin=2     $ fb falls (duty does not matter): 2 fins
nofn2 fb rst vss vss nmos_lvt l=20n nfin=1     $ reset pull-down, static: 1 fin
nlfp1 lpf fb vdd vdd pmos_lvt l=20n nfin=1     $ as flop 0
nlfp2 s1f ckd lpf vdd pmos_lvt l=20n nfin=1    $ as flop 0
nlfn2 s1f ckb lnf vss nmos_lvt l=20n nfin=1    $ as flop 0
nlfn1 lnf fb vss vss nmos_lvt l=20n nfin=1     $ as flop 0
* ---- mode register: sel sampled at q0's fall, taken at q0's rise (terminal count), decoded after ----
* all 1 fin unless said: these move once a period, two ck cycles before they are read
nqbn q0b q0 vss vss nmos_lvt l=20n nfin=2       $ q0b: drives 8 latch gates, ca and q0d: 2 fins keep its edge near q0's
nqbp q0b q0 vdd vdd pmos_lvt l=20n nfin=2       $ as nqbn
nqdn q0d q0b vss vss nmos_lvt l=20n nfin=1      $ q0d: G's second phase, 4 gates: 1 fin
nqdp q0d q0b vdd vdd pmos_lvt l=20n nfin=1      $ as nqdn
ncan1 ca q0b xc vss nmos_lvt l=20n nfin=1       $ ca = NAND(q0b, rstn) = q0 or rst: F's open phase, a NAND after q0b so F opens after G closes
ncan2 xc rstn vss vss nmos_lvt l=20n nfin=1     $ as ncan1
ncap1 ca q0b vdd vdd pmos_lvt l=20n nfin=1      $ as ncan1
ncap2 ca rstn vdd vdd pmos_lvt l=20n nfin=1     $ as ncan1
ncbn cab ca vss vss nmos_lvt l=20n nfin=1       $ cab = not ca: F's second phase, 4 gates
ncbp cab ca vdd vdd pmos_lvt l=20n nfin=1       $ as ncbn
* latch F0: sel0 -> f0 = not sel0, open while ca is high (q0 high or reset)
ntf0n fi0 ca sel0 vss nmos_lvt l=20n nfin=1     $ input gate: sel is static between writes, 1 fin
ntf0p fi0 cab sel0 vdd pmos_lvt l=20n nfin=1    $ as ntf0n
nif0n f0 fi0 vss vss nmos_lvt l=20n nfin=1      $ latch inverter, drives G0's gate and F0's keeper
nif0p f0 fi0 vdd vdd pmos_lvt l=20n nfin=1      $ as nif0n
nkf0p1 kf0p f0 vdd vdd pmos_lvt l=20n nfin=1    $ keeper, on while F0 is closed (ca low): it only holds
nkf0p2 fi0 ca kf0p vdd pmos_lvt l=20n nfin=1    $ as nkf0p1
nkf0n2 fi0 cab kf0n vss nmos_lvt l=20n nfin=1   $ as nkf0p1
nkf0n1 kf0n f0 vss vss nmos_lvt l=20n nfin=1    $ as nkf0p1
* latch G0: f0 -> g0 = sel0 as sampled, open while q0 is low (q0b high); with F0 a flop on q0's fall
ntg0n gi0 q0b f0 vss nmos_lvt l=20n nfin=1      $ as ntf0n
ntg0p gi0 q0d f0 vdd pmos_lvt l=20n nfin=1      $ as ntf0n
nig0n g0 gi0 vss vss nmos_lvt l=20n nfin=1      $ as nif0n
nig0p g0 gi0 vdd vdd pmos_lvt l=20n nfin=1      $ as nif0n
nkg0p1 kg0p g0 vdd vdd pmos_lvt l=20n nfin=1    $ keeper, on while q0 is high
nkg0p2 gi0 q0b kg0p vdd pmos_lvt l=20n nfin=1   $ as nkg0p1
nkg0n2 gi0 q0d kg0n vss nmos_lvt l=20n nfin=1   $ as nkg0p1
nkg0n1 kg0n g0 vss vss nmos_lvt l=20n nfin=1    $ as nkg0p1
* latch H0: g0 -> r0b = not sel0 as registered, open while q0 is high; with G0 a flop on q0's rise
nth0n hi0 q0 g0 vss nmos_lvt l=20n nfin=1       $ as ntf0n; on q0 itself so that H closes before G opens
nth0p hi0 q0b g0 vdd pmos_lvt l=20n nfin=1      $ as ntf0n
nih0n r0b hi0 vss vss nmos_lvt l=20n nfin=1     $ drives the m78 NAND
nih0p r0b hi0 vdd vdd pmos_lvt l=20n nfin=1     $ as nih0n
nkh0p1 kh0p r0b vdd vdd pmos_lvt l=20n nfin=1   $ keeper, on while q0 is low
nkh0p2 hi0 q0 kh0p vdd pmos_lvt l=20n nfin=1    $ as nkh0p1
nkh0n2 hi0 q0b kh0n vss nmos_lvt l=20n nfin=1   $ as nkh0p1
nkh0n1 kh0n r0b vss vss nmos_lvt l=20n nfin=1   $ as nkh0p1
* latches F1, G1, H1: sel1, as F0 G0 H0; H1's inverter is m67 = not sel1 as registered
ntf1n fi1 ca sel1 vss nmos_lvt l=20n nfin=1     $ as F0
ntf1p fi1 cab sel1 vdd pmos_lvt l=20n nfin=1    $ as F0
nif1n f1 fi1 vss vss nmos_lvt l=20n nfin=1      $ as F0
nif1p f1 fi1 vdd vdd pmos_lvt l=20n nfin=1      $ as F0
nkf1p1 kf1p f1 vdd vdd pmos_lvt l=20n nfin=1    $ as F0
nkf1p2 fi1 ca kf1p vdd pmos_lvt l=20n nfin=1    $ as F0
nkf1n2 fi1 cab kf1n vss nmos_lvt l=20n nfin=1   $ as F0
nkf1n1 kf1n f1 vss vss nmos_lvt l=20n nfin=1    $ as F0
ntg1n gi1 q0b f1 vss nmos_lvt l=20n nfin=1      $ as G0
ntg1p gi1 q0d f1 vdd pmos_lvt l=20n nfin=1      $ as G0
nig1n g1 gi1 vss vss nmos_lvt l=20n nfin=1      $ as G0
nig1p g1 gi1 vdd vdd pmos_lvt l=20n nfin=1      $ as G0
nkg1p1 kg1p g1 vdd vdd pmos_lvt l=20n nfin=1    $ as G0
nkg1p2 gi1 q0b kg1p vdd pmos_lvt l=20n nfin=1   $ as G0
nkg1n2 gi1 q0d kg1n vss nmos_lvt l=20n nfin=1   $ as G0
nkg1n1 kg1n g1 vss vss nmos_lvt l=20n nfin=1    $ as G0
nth1n hi1 q0 g1 vss nmos_lvt l=20n nfin=1       $ as H0
nth1p hi1 q0b g1 vdd pmos_lvt l=20n nfin=1      $ as H0
nih1n m67 hi1 vss vss nmos_lvt l=20n nfin=2     $ m67 drives the AOI22 (2+3 fins) and the NAND: 2 fins
nih1p m67 hi1 vdd vdd pmos_lvt l=20n nfin=2     $ as nih1n
nkh1p1 kh1p m67 vdd vdd pmos_lvt l=20n nfin=1   $ as H0
nkh1p2 hi1 q0 kh1p vdd pmos_lvt l=20n nfin=1    $ as H0
nkh1n2 hi1 q0b kh1n vss nmos_lvt l=20n nfin=1   $ as H0
nkh1n1 kh1n m67 vss vss nmos_lvt l=20n nfin=1   $ as H0
* decode after the register: m78 = sel0 or sel1 = NAND(r0b, m67)
nmdn1 m78 r0b xm vss nmos_lvt l=20n nfin=2      $ drives the AOI22's mode inputs (2+3 fins): 2 fins each in the stack
nmdn2 xm m67 vss vss nmos_lvt l=20n nfin=2      $ as nmdn1
nmdp1 m78 r0b vdd vdd pmos_lvt l=20n nfin=1     $ NAND pull-up, static during counting: 1 fin
nmdp2 m78 m67 vdd vdd pmos_lvt l=20n nfin=1     $ as nmdp1
* ---- local wire load on every internal net ----
cw_ckb ckb vss {wire_local}
cw_ckd ckd vss {wire_local}
cw_rst rst vss {wire_local}
cw_rstn rstn vss {wire_local}
cw_d0 d0 vss {wire_local}
cw_q3 q3 vss {wire_local}
cw_ga ga vss {wire_local}
cw_m78 m78 vss {wire_local}
cw_q2 q2 vss {wire_local}
cw_gb gb vss {wire_local}
cw_m67 m67 vss {wire_local}
cw_gp gp vss {wire_local}
cw_d2 d2 vss {wire_local}
cw_s12 s12 vss {wire_local}
cw_ha ha vss {wire_local}
cw_s10 s10 vss {wire_local}
cw_s11 s11 vss {wire_local}
cw_hp hp vss {wire_local}
cw_m10 m10 vss {wire_local}
cw_m20 m20 vss {wire_local}
cw_xa0 xa0 vss {wire_local}
cw_kp0 kp0 vss {wire_local}
cw_kn0 kn0 vss {wire_local}
cw_yp0 yp0 vss {wire_local}
cw_q0 q0 vss {wire_local}
cw_lp0 lp0 vss {wire_local}
cw_ln0 ln0 vss {wire_local}
cw_m11 m11 vss {wire_local}
cw_m21 m21 vss {wire_local}
cw_xa1 xa1 vss {wire_local}
cw_kp1 kp1 vss {wire_local}
cw_kn1 kn1 vss {wire_local}
cw_yp1 yp1 vss {wire_local}
cw_q1 q1 vss {wire_local}
cw_lp1 lp1 vss {wire_local}
cw_ln1 ln1 vss {wire_local}
cw_m12 m12 vss {wire_local}
cw_m22 m22 vss {wire_local}
cw_xa2 xa2 vss {wire_local}
cw_kp2 kp2 vss {wire_local}
cw_kn2 kn2 vss {wire_local}
cw_yp2 yp2 vss {wire_local}
cw_lp2 lp2 vss {wire_local}
cw_ln2 ln2 vss {wire_local}
cw_m13 m13 vss {wire_local}
cw_m23 m23 vss {wire_local}
cw_xa3 xa3 vss {wire_local}
cw_kp3 kp3 vss {wire_local}
cw_kn3 kn3 vss {wire_local}
cw_s13 s13 vss {wire_local}
cw_yp3 yp3 vss {wire_local}
cw_lp3 lp3 vss {wire_local}
cw_ln3 ln3 vss {wire_local}
cw_m1f m1f vss {wire_local}
cw_m2f m2f vss {wire_local}
cw_xaf xaf vss {wire_local}
cw_kpf kpf vss {wire_local}
cw_knf knf vss {wire_local}
cw_s1f s1f vss {wire_local}
cw_ypf ypf vss {wire_local}
cw_lpf lpf vss {wire_local}
cw_lnf lnf vss {wire_local}
cw_q0b q0b vss {wire_local}
cw_q0d q0d vss {wire_local}
cw_ca ca vss {wire_local}
cw_xc xc vss {wire_local}
cw_cab cab vss {wire_local}
cw_fi0 fi0 vss {wire_local}
cw_f0 f0 vss {wire_local}
cw_kf0p kf0p vss {wire_local}
cw_kf0n kf0n vss {wire_local}
cw_gi0 gi0 vss {wire_local}
cw_g0 g0 vss {wire_local}
cw_kg0p kg0p vss {wire_local}
cw_kg0n kg0n vss {wire_local}
cw_hi0 hi0 vss {wire_local}
cw_r0b r0b vss {wire_local}
cw_kh0p kh0p vss {wire_local}
cw_kh0n kh0n vss {wire_local}
cw_fi1 fi1 vss {wire_local}
cw_f1 f1 vss {wire_local}
cw_kf1p kf1p vss {wire_local}
cw_kf1n kf1n vss {wire_local}
cw_gi1 gi1 vss {wire_local}
cw_g1 g1 vss {wire_local}
cw_kg1p kg1p vss {wire_local}
cw_kg1n kg1n vss {wire_local}
cw_hi1 hi1 vss {wire_local}
cw_kh1p kh1p vss {wire_local}
cw_kh1n kh1n vss {wire_local}
cw_xm xm vss {wire_local}
.ends div
