* div: static CMOS divide by 6 (sel1 sel0 = 00), 7 (01), 8 (10 and 11).
* A synchronous switched Johnson counter q0..q3, all flops on ck, one complex gate in the loop:
*   d1 = q0, d2 = q1, d3 = q2, d0 = not(q3.m78 + q2.m67)            (AOI22)
*   /8: m78 = 1, m67 = 0: d0 = not q3, 8 states 0000 1000 1100 1110 1111 0111 0011 0001
*   /7: m78 = 1, m67 = 1: d0 = not(q2 + q3), 7 states (1111 skipped)
*   /6: m78 = 0, m67 = 1: d0 = not q2, 6 states 1000 1100 1110 0111 0011 0001
* The critical path is flop clock-to-q, one AOI22 and the setup of flop 0; there is no carry chain.
* Every mode passes through 1000 (q0 rising) once a period: that is the terminal count. The mode
* flops (m78 = sel0 or sel1, m67 = not sel1) are clocked by q0 rising, so a new ratio is taken at
* 1000 and is settled two ck cycles before the first state that reads it (1110).
* fb = q0 retimed by flop f on ck: one rising edge a period, delay from ck = one clock-to-q.
* div_rst_n = 0 clears q0..q3 and fb (master and slave of each flop); after release the first ck
* edge gives 1000 and the next raises fb.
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
* ---- flop 1: q0 -> q1 (same sizes as flop 0) ----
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
* ---- flop 2: q1 -> q2 ----
nt2n m12 ckb q1 vss nmos_lvt l=20n nfin=2      $ as flop 0
nt2p m12 ckd q1 vdd pmos_lvt l=20n nfin=2      $ as flop 0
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
* ---- mode register: m78 = sel0 or sel1, m67 = not sel1, clocked by q0 rising ----
nq0bn q0b q0 vss vss nmos_lvt l=20n nfin=1     $ q0b for the mode flops: once a period, 1 fin
nq0bp q0b q0 vdd vdd pmos_lvt l=20n nfin=1     $ as nq0bn
nsn1 n78 sel0 vss vss nmos_lvt l=20n nfin=1    $ NOR(sel0, sel1): static input decode, 1 fin
nsn2 n78 sel1 vss vss nmos_lvt l=20n nfin=1    $ as nsn1
nsp1 ysn sel0 vdd vdd pmos_lvt l=20n nfin=1    $ as nsn1
nsp2 n78 sel1 ysn vdd pmos_lvt l=20n nfin=1    $ as nsn1
nson d78 n78 vss vss nmos_lvt l=20n nfin=1     $ d78 = sel0 or sel1, 1 fin
nsop d78 n78 vdd vdd pmos_lvt l=20n nfin=1     $ as nson
nsin d67 sel1 vss vss nmos_lvt l=20n nfin=1    $ d67 = not sel1, 1 fin
nsip d67 sel1 vdd vdd pmos_lvt l=20n nfin=1    $ as nsin
* flop a: d78 -> m78 (master transparent while q0 is low); all 1 fin, it moves once a period
ntan m1a q0b d78 vss nmos_lvt l=20n nfin=1     $ master gate, 1 fin
ntap m1a q0 d78 vdd pmos_lvt l=20n nfin=1      $ as ntan
nian m2a m1a vss vss nmos_lvt l=20n nfin=1     $ master inverter
niap m2a m1a vdd vdd pmos_lvt l=20n nfin=1     $ as nian
nkap1 kpa m2a vdd vdd pmos_lvt l=20n nfin=1    $ master keeper, on while q0 is high
nkap2 m1a q0b kpa vdd pmos_lvt l=20n nfin=1    $ as nkap1
nkan2 m1a q0 kna vss nmos_lvt l=20n nfin=1     $ as nkap1
nkan1 kna m2a vss vss nmos_lvt l=20n nfin=1    $ as nkap1
nsan s1a q0 m2a vss nmos_lvt l=20n nfin=1      $ slave gate, open while q0 is high
nsap s1a q0b m2a vdd pmos_lvt l=20n nfin=1     $ as nsan
njan m78 s1a vss vss nmos_lvt l=20n nfin=1     $ slave inverter, drives the AOI22 mode inputs (static during counting)
njap m78 s1a vdd vdd pmos_lvt l=20n nfin=1     $ as njan
nlap1 lpa m78 vdd vdd pmos_lvt l=20n nfin=1    $ slave keeper, on while q0 is low
nlap2 s1a q0 lpa vdd pmos_lvt l=20n nfin=1     $ as nlap1
nlan2 s1a q0b lna vss nmos_lvt l=20n nfin=1    $ as nlap1
nlan1 lna m78 vss vss nmos_lvt l=20n nfin=1    $ as nlap1
* flop b: d67 -> m67, as flop a
ntbn m1b q0b d67 vss nmos_lvt l=20n nfin=1     $ as flop a
ntbp m1b q0 d67 vdd pmos_lvt l=20n nfin=1      $ as flop a
nibn m2b m1b vss vss nmos_lvt l=20n nfin=1     $ as flop a
nibp m2b m1b vdd vdd pmos_lvt l=20n nfin=1     $ as flop a
nkbp1 kpb m2b vdd vdd pmos_lvt l=20n nfin=1    $ as flop a
nkbp2 m1b q0b kpb vdd pmos_lvt l=20n nfin=1    $ as flop a
nkbn2 m1b q0 knb vss nmos_lvt l=20n nfin=1     $ as flop a
nkbn1 knb m2b vss vss nmos_lvt l=20n nfin=1    $ as flop a
nsbn s1b q0 m2b vss nmos_lvt l=20n nfin=1      $ as flop a
nsbp s1b q0b m2b vdd pmos_lvt l=20n nfin=1     $ as flop a
njbn m67 s1b vss vss nmos_lvt l=20n nfin=1     $ as flop a
njbp m67 s1b vdd vdd pmos_lvt l=20n nfin=1     $ as flop a
nlbp1 lpb m67 vdd vdd pmos_lvt l=20n nfin=1    $ as flop a
nlbp2 s1b q0 lpb vdd pmos_lvt l=20n nfin=1     $ as flop a
nlbn2 s1b q0b lnb vss nmos_lvt l=20n nfin=1    $ as flop a
nlbn1 lnb m67 vss vss nmos_lvt l=20n nfin=1    $ as flop a
* ---- local wire load on every internal net ----
cw_ckb ckb vss {wire_local}
cw_ckd ckd vss {wire_local}
cw_rst rst vss {wire_local}
cw_rstn rstn vss {wire_local}
cw_d0 d0 vss {wire_local}
cw_ga ga vss {wire_local}
cw_gb gb vss {wire_local}
cw_gp gp vss {wire_local}
cw_m10 m10 vss {wire_local}
cw_m20 m20 vss {wire_local}
cw_xa0 xa0 vss {wire_local}
cw_kp0 kp0 vss {wire_local}
cw_kn0 kn0 vss {wire_local}
cw_s10 s10 vss {wire_local}
cw_yp0 yp0 vss {wire_local}
cw_lp0 lp0 vss {wire_local}
cw_ln0 ln0 vss {wire_local}
cw_q0 q0 vss {wire_local}
cw_m11 m11 vss {wire_local}
cw_m21 m21 vss {wire_local}
cw_xa1 xa1 vss {wire_local}
cw_kp1 kp1 vss {wire_local}
cw_kn1 kn1 vss {wire_local}
cw_s11 s11 vss {wire_local}
cw_yp1 yp1 vss {wire_local}
cw_lp1 lp1 vss {wire_local}
cw_ln1 ln1 vss {wire_local}
cw_q1 q1 vss {wire_local}
cw_m12 m12 vss {wire_local}
cw_m22 m22 vss {wire_local}
cw_xa2 xa2 vss {wire_local}
cw_kp2 kp2 vss {wire_local}
cw_kn2 kn2 vss {wire_local}
cw_s12 s12 vss {wire_local}
cw_yp2 yp2 vss {wire_local}
cw_lp2 lp2 vss {wire_local}
cw_ln2 ln2 vss {wire_local}
cw_q2 q2 vss {wire_local}
cw_m13 m13 vss {wire_local}
cw_m23 m23 vss {wire_local}
cw_xa3 xa3 vss {wire_local}
cw_kp3 kp3 vss {wire_local}
cw_kn3 kn3 vss {wire_local}
cw_s13 s13 vss {wire_local}
cw_yp3 yp3 vss {wire_local}
cw_lp3 lp3 vss {wire_local}
cw_ln3 ln3 vss {wire_local}
cw_q3 q3 vss {wire_local}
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
cw_n78 n78 vss {wire_local}
cw_ysn ysn vss {wire_local}
cw_d78 d78 vss {wire_local}
cw_d67 d67 vss {wire_local}
cw_m1a m1a vss {wire_local}
cw_m2a m2a vss {wire_local}
cw_kpa kpa vss {wire_local}
cw_kna kna vss {wire_local}
cw_s1a s1a vss {wire_local}
cw_lpa lpa vss {wire_local}
cw_lna lna vss {wire_local}
cw_m78 m78 vss {wire_local}
cw_m1b m1b vss {wire_local}
cw_m2b m2b vss {wire_local}
cw_kpb kpb vss {wire_local}
cw_knb knb vss {wire_local}
cw_s1b s1b vss {wire_local}
cw_lpb lpb vss {wire_local}
cw_lnb lnb vss {wire_local}
cw_m67 m67 vss {wire_local}
.ends div
