* pfd: dynamic-logic (TSPC-style) phase-frequency detector with a lock-window output `near`.
*
* Each half is a two-node dynamic stage (after the dynamic-logic PFD of "A Low-Jitter and Low-Power
* CMOS PLL for Clock Multiplication", section III.A): n1 is precharged while its input is low and
* discharged by the reset; x falls on the input's rising edge while n1 is high, and is restored
* high by the reset. up = not x. The two halves are identical device for device and carry equal
* loads, so up/dn skew and ref/fb asymmetry are zero by construction.
* Reset: rst = (up AND dn) OR (not rst_n). Its loop (a1, NAND, NAND, n1, x)
* sets the coincident UP/DN pulse, 20-60 ps at every corner (no dead zone).
* Complements: up = inv(TG(x)), upb = inv(inv(x)), each then through the same two-stage output
* driver; the always-on transmission gate matches one inverter so that up and upb cross together.
* near (DR-4): flip-flop A, clocked by ref delayed by Tc, samples the internal up: still high
* means fb came later than (Tc - reset loop - setup), i.e. later than +tau_w ("late"). Flip-flop B,
* the same circuit clocked by fb delayed by the same Tc, samples the internal dn ("early").
* A third flip-flop, clocked by ref delayed by a further ~55 ps, registers NOR(late, early) into
* near, so near holds for a whole reference cycle. Missing fb leaves up high: late = 1, near = 0.
* rst_n = 0 clears near asynchronously and holds up = dn = 0.
* Levels: all ports full-swing CMOS. up, upb, dn, dnb each drive one 96-fin gate of the pump's
* steering pair plus the top-level wire (1 fF, 2 fF doubled): the tapered drivers bring a near-lock
* pulse to both rails (benches/pfd_char.py, gate_short_mv). near drives the logic (a few fF).
.subckt pfd ref fb rst_n up upb dn dnb near vdd vss

* ---------------- ref half (UP) ----------------
nmp1u pu   ref  vdd vdd pmos_lvt l=20n nfin=2   $ precharge of n1 while ref low; 2 fins: n1 back high well within half a period
nmp2u n1u  rst  pu  vdd pmos_lvt l=20n nfin=2   $ series with mp1: the reset cuts the precharge (no fight when ref is already low)
nmn1u n1u  rst  vss vss nmos_lvt l=20n nfin=2   $ reset discharges n1; 2 fins: part of the reset loop, keep it quick
nmp3u xu   n1u  vdd vdd pmos_lvt l=20n nfin=3   $ restores x high once n1 is low: the falling edge of up (3 fins, in the reset loop)
nmn3u xu   ref  sxu vss nmos_lvt l=20n nfin=3   $ evaluate on ref rising edge; input device at the top of the stack for speed
nmn4u sxu  n1u  vss vss nmos_lvt l=20n nfin=3   $ enabled while n1 is high (armed); 3 fins: stack of two must beat mp3's load
* path to upb: x -> a1 -> a2
nmpa1u ua  xu   vdd vdd pmos_lvt l=20n nfin=3   $ a1: internal up, drives a2, the reset NAND and flip-flop A input; 3 fins p so upb falls as up rises
nmna1u ua  xu   vss vss nmos_lvt l=20n nfin=3   $ a1 pull-down: 3 fins so upb rises as up falls (measured, tt)
nmpa2u ub1 ua   vdd vdd pmos_lvt l=20n nfin=3   $ a2: into the output driver (c, d below)
nmna2u ub1 ua   vss vss nmos_lvt l=20n nfin=3   $ a2 pull-down: 3 fins, as b1's output load is the same c stage
* path to up: x -> always-on transmission gate -> b1 (matches a1 so that up and upb cross together)
nmtnu tu   vdd  xu  vss nmos_lvt l=20n nfin=1   $ TG n side, gate tied high: a one-stage delay without inversion
nmtpu tu   vss  xu  vdd pmos_lvt l=20n nfin=1   $ TG p side, gate tied low
nmpb1u u1  tu   vdd vdd pmos_lvt l=20n nfin=3   $ b1: into the output driver, same drive and load as a2
nmnb1u u1  tu   vss vss nmos_lvt l=20n nfin=2   $ b1 pull-down
* output drivers (CL-1, CL-6): up and upb drive the gates of the pump's steering pair (96 fins each)
* plus the top-level wire, so a taper of two stages after a2 / b1 brings a 20-60 ps pulse to the
* rails, the pair's crossing takes a few ps, and the charge of a pulse grows as its width. The last
* stage is 20 fins each way in all four outputs, so rise and fall match and the wire load moves up
* and dn alike. (A last stage skewed for make-before-break, 16 fins one way and 10 the other, on
* the 48-fin switches, gave the same charge slope within 1.3 % at ss but up and dn pulses of
* unequal width at half-rail; see the design notes.)
nmpxbu ub2 ub1  vdd vdd pmos_lvt l=20n nfin=6   $ c: pre-driver, 6 fins against a2's 3 (fan-out about 3.3 into d)
nmnxbu ub2 ub1  vss vss nmos_lvt l=20n nfin=6   $ c pull-down
nmpybu upb ub2  vdd vdd pmos_lvt l=20n nfin=20  $ d: upb into 96 fins of UP switch gate plus wire, fan-out about 2.5-3
nmnybu upb ub2  vss vss nmos_lvt l=20n nfin=20  $ d pull-down, as strong as the pull-up (equal rise and fall)
nmpxu  u2  u1   vdd vdd pmos_lvt l=20n nfin=6   $ c on the up side: as mpxbu (same load on a2 and b1, so up and upb still cross together)
nmnxu  u2  u1   vss vss nmos_lvt l=20n nfin=6   $ c pull-down
nmpyu  up  u2   vdd vdd pmos_lvt l=20n nfin=20  $ d on the up side: as mpybu; up drives the UP dump's gate (96 fins)
nmnyu  up  u2   vss vss nmos_lvt l=20n nfin=20  $ d pull-down

* ---------------- fb half (DN): identical to the ref half ----------------
nmp1d pd   fb   vdd vdd pmos_lvt l=20n nfin=2   $ as mp1u
nmp2d n1d  rst  pd  vdd pmos_lvt l=20n nfin=2   $ as mp2u
nmn1d n1d  rst  vss vss nmos_lvt l=20n nfin=2   $ as mn1u
nmp3d xd   n1d  vdd vdd pmos_lvt l=20n nfin=3   $ as mp3u
nmn3d xd   fb   sxd vss nmos_lvt l=20n nfin=3   $ as mn3u
nmn4d sxd  n1d  vss vss nmos_lvt l=20n nfin=3   $ as mn4u
nmpa1d da  xd   vdd vdd pmos_lvt l=20n nfin=3   $ as mpa1u
nmna1d da  xd   vss vss nmos_lvt l=20n nfin=3   $ as mna1u
nmpa2d db1 da   vdd vdd pmos_lvt l=20n nfin=3   $ as mpa2u
nmna2d db1 da   vss vss nmos_lvt l=20n nfin=3   $ as mna2u
nmtnd td   vdd  xd  vss nmos_lvt l=20n nfin=1   $ as mtnu
nmtpd td   vss  xd  vdd pmos_lvt l=20n nfin=1   $ as mtpu
nmpb1d d1  td   vdd vdd pmos_lvt l=20n nfin=3   $ as mpb1u
nmnb1d d1  td   vss vss nmos_lvt l=20n nfin=2   $ as mnb1u
* output drivers: as the ref half's (dn, dnb drive the 96-fin gates of the NMOS steering pair)
nmpxbd db2 db1  vdd vdd pmos_lvt l=20n nfin=6   $ c: as mpxbu
nmnxbd db2 db1  vss vss nmos_lvt l=20n nfin=6   $ c pull-down
nmpybd dnb db2  vdd vdd pmos_lvt l=20n nfin=20  $ d: as mpybu; dnb drives the DN dump's gate (96 fins)
nmnybd dnb db2  vss vss nmos_lvt l=20n nfin=20  $ d pull-down
nmpxd  d2  d1   vdd vdd pmos_lvt l=20n nfin=6   $ c on the dn side: as mpxbu
nmnxd  d2  d1   vss vss nmos_lvt l=20n nfin=6   $ c pull-down
nmpyd  dn  d2   vdd vdd pmos_lvt l=20n nfin=20  $ d: dn into 96 fins of DN switch gate plus wire
nmnyd  dn  d2   vss vss nmos_lvt l=20n nfin=20  $ d pull-down

* ---------------- reset: rst = (ua AND da) OR not rst_n ----------------
nmprb1 rb  ua   vdd vdd pmos_lvt l=20n nfin=2   $ NAND(ua, da): equal devices on both inputs keep the halves symmetric
nmprb2 rb  da   vdd vdd pmos_lvt l=20n nfin=2   $ NAND p for da
nmnrb1 rb  ua   srb vss nmos_lvt l=20n nfin=2   $ NAND n stack: ua on top, da below; equal gate loads, and the one rst ends up and dn together
nmnrb2 srb da   vss vss nmos_lvt l=20n nfin=2   $ NAND n stack
nmprs1 rst rb   vdd vdd pmos_lvt l=20n nfin=3   $ NAND(rb, rst_n) drives four reset gates (mp2, mn1 of both halves)
nmprs2 rst rst_n vdd vdd pmos_lvt l=20n nfin=3  $ rst_n = 0 forces rst high: up = dn = 0 while held
nmnrs1 rst rb   srs vss nmos_lvt l=20n nfin=3   $ NAND n stack
nmnrs2 srs rst_n vss vss nmos_lvt l=20n nfin=3  $ NAND n stack
nmpcl clr  rst_n vdd vdd pmos_lvt l=20n nfin=1  $ clr = not rst_n, clears the near register
nmncl clr  rst_n vss vss nmos_lvt l=20n nfin=1  $ clr pull-down

* ---------------- near: sampling clocks ----------------
* ref and fb each drive one identical delay line (equal input loads, equal window on both sides).
* Tc (input to flip-flop clock, about 66 ps at tt) is the reset loop plus tau_w plus setup.
* l = 40n stages give about 7 ps each at tt against about 4 ps at l = 20n, so the line stays short;
* two l = 20n stages trim the window.
nmpcu1 cu1 ref  vdd vdd pmos_lvt l=20n nfin=1   $ input buffer: one fin of gate load on ref
nmncu1 cu1 ref  vss vss nmos_lvt l=20n nfin=1   $ input buffer pull-down
nmpcu2 cu2 cu1 vdd vdd pmos_lvt l=40n nfin=1   $ delay stage (long channel)
nmncu2 cu2 cu1 vss vss nmos_lvt l=40n nfin=1   $ delay stage
nmpcu3 cu3 cu2 vdd vdd pmos_lvt l=40n nfin=1   $ delay stage (long channel)
nmncu3 cu3 cu2 vss vss nmos_lvt l=40n nfin=1   $ delay stage
nmpcu4 cu4 cu3 vdd vdd pmos_lvt l=40n nfin=1   $ delay stage (long channel)
nmncu4 cu4 cu3 vss vss nmos_lvt l=40n nfin=1   $ delay stage
nmpcu5 cu5 cu4 vdd vdd pmos_lvt l=40n nfin=1   $ delay stage (long channel)
nmncu5 cu5 cu4 vss vss nmos_lvt l=40n nfin=1   $ delay stage
nmpcu6 cu6 cu5 vdd vdd pmos_lvt l=40n nfin=1   $ delay stage (long channel)
nmncu6 cu6 cu5 vss vss nmos_lvt l=40n nfin=1   $ delay stage
nmpcu7 cu7 cu6 vdd vdd pmos_lvt l=40n nfin=1   $ delay stage (long channel)
nmncu7 cu7 cu6 vss vss nmos_lvt l=40n nfin=1   $ delay stage
nmpcu8 cu8 cu7 vdd vdd pmos_lvt l=20n nfin=1   $ delay stage (minimum length: trims tau_w to about 25 ps, measured tt)
nmncu8 cu8 cu7 vss vss nmos_lvt l=20n nfin=1   $ delay stage (minimum length: trims tau_w to about 25 ps, measured tt)
nmpcu9 cu9 cu8 vdd vdd pmos_lvt l=20n nfin=1   $ delay stage (minimum length: trims tau_w to about 25 ps, measured tt)
nmncu9 cu9 cu8 vss vss nmos_lvt l=20n nfin=1   $ delay stage (minimum length: trims tau_w to about 25 ps, measured tt)
nmpcu10 cka cu9  vdd vdd pmos_lvt l=20n nfin=2   $ clock driver for flip-flop A (rising = ref rising)
nmncu10 cka cu9  vss vss nmos_lvt l=20n nfin=2   $ clock driver pull-down

nmpcd1 cd1 fb   vdd vdd pmos_lvt l=20n nfin=1   $ as mpcu1
nmncd1 cd1 fb   vss vss nmos_lvt l=20n nfin=1   $ as mncu1
nmpcd2 cd2 cd1 vdd vdd pmos_lvt l=40n nfin=1   $ delay stage (long channel)
nmncd2 cd2 cd1 vss vss nmos_lvt l=40n nfin=1   $ delay stage
nmpcd3 cd3 cd2 vdd vdd pmos_lvt l=40n nfin=1   $ delay stage (long channel)
nmncd3 cd3 cd2 vss vss nmos_lvt l=40n nfin=1   $ delay stage
nmpcd4 cd4 cd3 vdd vdd pmos_lvt l=40n nfin=1   $ delay stage (long channel)
nmncd4 cd4 cd3 vss vss nmos_lvt l=40n nfin=1   $ delay stage
nmpcd5 cd5 cd4 vdd vdd pmos_lvt l=40n nfin=1   $ delay stage (long channel)
nmncd5 cd5 cd4 vss vss nmos_lvt l=40n nfin=1   $ delay stage
nmpcd6 cd6 cd5 vdd vdd pmos_lvt l=40n nfin=1   $ delay stage (long channel)
nmncd6 cd6 cd5 vss vss nmos_lvt l=40n nfin=1   $ delay stage
nmpcd7 cd7 cd6 vdd vdd pmos_lvt l=40n nfin=1   $ delay stage (long channel)
nmncd7 cd7 cd6 vss vss nmos_lvt l=40n nfin=1   $ delay stage
nmpcd8 cd8 cd7 vdd vdd pmos_lvt l=20n nfin=1   $ delay stage (minimum length: trims tau_w to about 25 ps, measured tt)
nmncd8 cd8 cd7 vss vss nmos_lvt l=20n nfin=1   $ delay stage (minimum length: trims tau_w to about 25 ps, measured tt)
nmpcd9 cd9 cd8 vdd vdd pmos_lvt l=20n nfin=1   $ delay stage (minimum length: trims tau_w to about 25 ps, measured tt)
nmncd9 cd9 cd8 vss vss nmos_lvt l=20n nfin=1   $ delay stage (minimum length: trims tau_w to about 25 ps, measured tt)
nmpcd10 ckb cd9  vdd vdd pmos_lvt l=20n nfin=2   $ as mpcu10: clock of flip-flop B
nmncd10 ckb cd9  vss vss nmos_lvt l=20n nfin=2   $ as mncu10

* further delay from cka to the near register's clock ckf (flip-flop B must have settled first)
nmpce1 ce1 cka  vdd vdd pmos_lvt l=40n nfin=1   $ extension stage (also loads cka like mpcf1 loads ckb)
nmnce1 ce1 cka  vss vss nmos_lvt l=40n nfin=1   $ extension stage
nmpce2 ce2 ce1  vdd vdd pmos_lvt l=60n nfin=1   $ extension stage
nmnce2 ce2 ce1  vss vss nmos_lvt l=60n nfin=1   $ extension stage
nmpce3 ce3 ce2  vdd vdd pmos_lvt l=60n nfin=1   $ extension stage
nmnce3 ce3 ce2  vss vss nmos_lvt l=60n nfin=1   $ extension stage
nmpce4 ce4 ce3  vdd vdd pmos_lvt l=60n nfin=1   $ extension stage
nmnce4 ce4 ce3  vss vss nmos_lvt l=60n nfin=1   $ extension stage
nmpce5 ce5 ce4  vdd vdd pmos_lvt l=60n nfin=1   $ extension stage
nmnce5 ce5 ce4  vss vss nmos_lvt l=60n nfin=1   $ extension stage
nmpce6 ckf ce5  vdd vdd pmos_lvt l=20n nfin=1   $ near register clock (rising, about 60 ps after cka)
nmnce6 ckf ce5  vss vss nmos_lvt l=20n nfin=1   $ near register clock pull-down
nmpcf1 cf1 ckb  vdd vdd pmos_lvt l=40n nfin=1   $ dummy: loads ckb exactly as mpce1 loads cka
nmncf1 cf1 ckb  vss vss nmos_lvt l=40n nfin=1   $ dummy pull-down (its output only carries wire)

* ---------------- flip-flop A: positive-edge master-slave, D = ua, Q = late ----------------
nmpa_ck1 a_ckb cka vdd vdd pmos_lvt l=20n nfin=1  $ local inverted clock
nmna_ck1 a_ckb cka vss vss nmos_lvt l=20n nfin=1  $ local inverted clock
nmpa_ck2 a_ck a_ckb vdd vdd pmos_lvt l=20n nfin=1 $ local true clock (both phases from one edge, no overlap race)
nmna_ck2 a_ck a_ckb vss vss nmos_lvt l=20n nfin=1 $ local true clock
nmna_t1 a_m1 a_ckb ua vss nmos_lvt l=20n nfin=1   $ master input TG, open while clock low
nmpa_t1 a_m1 a_ck  ua vdd pmos_lvt l=20n nfin=1   $ master input TG p side
nmpa_i1 a_m2 a_m1 vdd vdd pmos_lvt l=20n nfin=1   $ master inverter
nmna_i1 a_m2 a_m1 vss vss nmos_lvt l=20n nfin=1   $ master inverter
nmpa_i2 a_m3 a_m2 vdd vdd pmos_lvt l=20n nfin=1   $ master feedback inverter (minimum: overdriven by the input TG only when its TG is off)
nmna_i2 a_m3 a_m2 vss vss nmos_lvt l=20n nfin=1   $ master feedback inverter
nmna_t2 a_m1 a_ck  a_m3 vss nmos_lvt l=20n nfin=1  $ master feedback TG, closed while clock high
nmpa_t2 a_m1 a_ckb a_m3 vdd pmos_lvt l=20n nfin=1  $ master feedback TG p side
nmna_t3 a_s1 a_ck  a_m2 vss nmos_lvt l=20n nfin=1  $ slave input TG, open while clock high
nmpa_t3 a_s1 a_ckb a_m2 vdd pmos_lvt l=20n nfin=1  $ slave input TG p side
nmpa_i3 late a_s1 vdd vdd pmos_lvt l=20n nfin=1   $ slave inverter: late = D at the clock edge
nmna_i3 late a_s1 vss vss nmos_lvt l=20n nfin=1   $ slave inverter
nmpa_i4 a_s3 late vdd vdd pmos_lvt l=20n nfin=1   $ slave feedback inverter
nmna_i4 a_s3 late vss vss nmos_lvt l=20n nfin=1   $ slave feedback inverter
nmna_t4 a_s1 a_ckb a_s3 vss nmos_lvt l=20n nfin=1  $ slave feedback TG, closed while clock low
nmpa_t4 a_s1 a_ck  a_s3 vdd pmos_lvt l=20n nfin=1  $ slave feedback TG p side

* ---------------- flip-flop B: the same circuit, D = da, clock ckb, Q = early ----------------
nmpb_ck1 b_ckb ckb vdd vdd pmos_lvt l=20n nfin=1  $ as flip-flop A
nmnb_ck1 b_ckb ckb vss vss nmos_lvt l=20n nfin=1  $ as flip-flop A
nmpb_ck2 b_ck b_ckb vdd vdd pmos_lvt l=20n nfin=1 $ as flip-flop A
nmnb_ck2 b_ck b_ckb vss vss nmos_lvt l=20n nfin=1 $ as flip-flop A
nmnb_t1 b_m1 b_ckb da vss nmos_lvt l=20n nfin=1   $ as flip-flop A
nmpb_t1 b_m1 b_ck  da vdd pmos_lvt l=20n nfin=1   $ as flip-flop A
nmpb_i1 b_m2 b_m1 vdd vdd pmos_lvt l=20n nfin=1   $ as flip-flop A
nmnb_i1 b_m2 b_m1 vss vss nmos_lvt l=20n nfin=1   $ as flip-flop A
nmpb_i2 b_m3 b_m2 vdd vdd pmos_lvt l=20n nfin=1   $ as flip-flop A
nmnb_i2 b_m3 b_m2 vss vss nmos_lvt l=20n nfin=1   $ as flip-flop A
nmnb_t2 b_m1 b_ck  b_m3 vss nmos_lvt l=20n nfin=1  $ as flip-flop A
nmpb_t2 b_m1 b_ckb b_m3 vdd pmos_lvt l=20n nfin=1  $ as flip-flop A
nmnb_t3 b_s1 b_ck  b_m2 vss nmos_lvt l=20n nfin=1  $ as flip-flop A
nmpb_t3 b_s1 b_ckb b_m2 vdd pmos_lvt l=20n nfin=1  $ as flip-flop A
nmpb_i3 early b_s1 vdd vdd pmos_lvt l=20n nfin=1  $ as flip-flop A
nmnb_i3 early b_s1 vss vss nmos_lvt l=20n nfin=1  $ as flip-flop A
nmpb_i4 b_s3 early vdd vdd pmos_lvt l=20n nfin=1  $ as flip-flop A
nmnb_i4 b_s3 early vss vss nmos_lvt l=20n nfin=1  $ as flip-flop A
nmnb_t4 b_s1 b_ckb b_s3 vss nmos_lvt l=20n nfin=1  $ as flip-flop A
nmpb_t4 b_s1 b_ck  b_s3 vdd pmos_lvt l=20n nfin=1  $ as flip-flop A

* ---------------- inside = NOR(late, early) ----------------
nmpno1 sno late vdd vdd pmos_lvt l=20n nfin=2   $ NOR p stack (2 fins: series pair)
nmpno2 ins early sno vdd pmos_lvt l=20n nfin=2  $ NOR p stack
nmnno1 ins late vss vss nmos_lvt l=20n nfin=1   $ NOR pull-down
nmnno2 ins early vss vss nmos_lvt l=20n nfin=1  $ NOR pull-down

* ---------------- near register: flip-flop F, D = ins, clock ckf, cleared by rst_n = 0 ----------------
nmpf_ck1 f_ckb ckf vdd vdd pmos_lvt l=20n nfin=1  $ local inverted clock
nmnf_ck1 f_ckb ckf vss vss nmos_lvt l=20n nfin=1  $ local inverted clock
nmpf_ck2 f_ck f_ckb vdd vdd pmos_lvt l=20n nfin=1 $ local true clock
nmnf_ck2 f_ck f_ckb vss vss nmos_lvt l=20n nfin=1 $ local true clock
nmnf_t1 f_m1 f_ckb ins vss nmos_lvt l=20n nfin=1  $ master input TG, open while clock low
nmpf_t1 f_m1 f_ck  ins vdd pmos_lvt l=20n nfin=1  $ master input TG p side
nmpf_n1 f_m2 f_m1 vdd vdd pmos_lvt l=20n nfin=1   $ master NAND(m1, rst_n): rst_n = 0 forces m2 = 1
nmpf_n2 f_m2 rst_n vdd vdd pmos_lvt l=20n nfin=1  $ master NAND p for rst_n
nmnf_n1 f_m2 f_m1 f_sn vss nmos_lvt l=20n nfin=1  $ master NAND n stack
nmnf_n2 f_sn rst_n vss vss nmos_lvt l=20n nfin=1  $ master NAND n stack
nmpf_i2 f_m3 f_m2 vdd vdd pmos_lvt l=20n nfin=1   $ master feedback inverter
nmnf_i2 f_m3 f_m2 vss vss nmos_lvt l=20n nfin=1   $ master feedback inverter
nmnf_t2 f_m1 f_ck  f_m3 vss nmos_lvt l=20n nfin=1  $ master feedback TG, closed while clock high
nmpf_t2 f_m1 f_ckb f_m3 vdd pmos_lvt l=20n nfin=1  $ master feedback TG p side
nmnf_t3 f_s1 f_ck  f_m2 vss nmos_lvt l=20n nfin=1  $ slave input TG, open while clock high
nmpf_t3 f_s1 f_ckb f_m2 vdd pmos_lvt l=20n nfin=1  $ slave input TG p side
nmpf_r1 f_sr f_s1 vdd vdd pmos_lvt l=20n nfin=2   $ slave NOR(s1, clr) = near; p stack 2 fins to drive the logic's input
nmpf_r2 near clr f_sr vdd pmos_lvt l=20n nfin=2   $ slave NOR p stack
nmnf_r1 near f_s1 vss vss nmos_lvt l=20n nfin=1   $ slave NOR pull-down
nmnf_r2 near clr vss vss nmos_lvt l=20n nfin=1    $ clr = 1 holds near = 0 at once
nmpf_i4 f_s3 near vdd vdd pmos_lvt l=20n nfin=1   $ slave feedback inverter
nmnf_i4 f_s3 near vss vss nmos_lvt l=20n nfin=1   $ slave feedback inverter
nmnf_t4 f_s1 f_ckb f_s3 vss nmos_lvt l=20n nfin=1  $ slave feedback TG, closed while clock low
nmpf_t4 f_s1 f_ck  f_s3 vdd pmos_lvt l=20n nfin=1  $ slave feedback TG p side

* ---------------- wire load on every internal net ----------------
cw_pu pu vss {wire_local}
cw_n1u n1u vss {wire_local}
cw_xu xu vss {wire_local}
cw_sxu sxu vss {wire_local}
cw_ua ua vss {wire_local}
cw_tu tu vss {wire_local}
cw_pd pd vss {wire_local}
cw_n1d n1d vss {wire_local}
cw_xd xd vss {wire_local}
cw_sxd sxd vss {wire_local}
cw_da da vss {wire_local}
cw_td td vss {wire_local}
cw_ub1 ub1 vss {wire_local}
cw_ub2 ub2 vss {wire_local}
cw_u1 u1 vss {wire_local}
cw_u2 u2 vss {wire_local}
cw_db1 db1 vss {wire_local}
cw_db2 db2 vss {wire_local}
cw_d1 d1 vss {wire_local}
cw_d2 d2 vss {wire_local}
cw_rb rb vss {wire_local}
cw_srb srb vss {wire_local}
cw_rst rst vss {wire_local}
cw_srs srs vss {wire_local}
cw_clr clr vss {wire_local}
cw_cu1 cu1 vss {wire_local}
cw_cu2 cu2 vss {wire_local}
cw_cu3 cu3 vss {wire_local}
cw_cu4 cu4 vss {wire_local}
cw_cu5 cu5 vss {wire_local}
cw_cu6 cu6 vss {wire_local}
cw_cu7 cu7 vss {wire_local}
cw_cu8 cu8 vss {wire_local}
cw_cu9 cu9 vss {wire_local}
cw_cka cka vss {wire_local}
cw_cd1 cd1 vss {wire_local}
cw_cd2 cd2 vss {wire_local}
cw_cd3 cd3 vss {wire_local}
cw_cd4 cd4 vss {wire_local}
cw_cd5 cd5 vss {wire_local}
cw_cd6 cd6 vss {wire_local}
cw_cd7 cd7 vss {wire_local}
cw_cd8 cd8 vss {wire_local}
cw_cd9 cd9 vss {wire_local}
cw_ckb ckb vss {wire_local}
cw_ce1 ce1 vss {wire_local}
cw_ce2 ce2 vss {wire_local}
cw_ce3 ce3 vss {wire_local}
cw_ce4 ce4 vss {wire_local}
cw_ce5 ce5 vss {wire_local}
cw_ckf ckf vss {wire_local}
cw_cf1 cf1 vss {wire_local}
cw_a_ckb a_ckb vss {wire_local}
cw_a_ck a_ck vss {wire_local}
cw_a_m1 a_m1 vss {wire_local}
cw_a_m2 a_m2 vss {wire_local}
cw_a_m3 a_m3 vss {wire_local}
cw_a_s1 a_s1 vss {wire_local}
cw_a_s3 a_s3 vss {wire_local}
cw_late late vss {wire_local}
cw_b_ckb b_ckb vss {wire_local}
cw_b_ck b_ck vss {wire_local}
cw_b_m1 b_m1 vss {wire_local}
cw_b_m2 b_m2 vss {wire_local}
cw_b_m3 b_m3 vss {wire_local}
cw_b_s1 b_s1 vss {wire_local}
cw_b_s3 b_s3 vss {wire_local}
cw_early early vss {wire_local}
cw_sno sno vss {wire_local}
cw_ins ins vss {wire_local}
cw_f_ckb f_ckb vss {wire_local}
cw_f_ck f_ck vss {wire_local}
cw_f_m1 f_m1 vss {wire_local}
cw_f_m2 f_m2 vss {wire_local}
cw_f_sn f_sn vss {wire_local}
cw_f_m3 f_m3 vss {wire_local}
cw_f_s1 f_s1 vss {wire_local}
cw_f_sr f_sr vss {wire_local}
cw_f_s3 f_s3 vss {wire_local}
.ends pfd
