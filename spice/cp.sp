* cp: single-ended charge pump after "A Low-Jitter and Low-Power CMOS PLL for Clock Multiplication"
* (section B, Charge-Pump): matched UP/DN current sources, a replica branch whose node x an error
* amplifier holds on out, discharge devices on the switch nodes, small feed-through capacitors.
*
* Currents: bias sinks I_ncp (60 uA at code 8, 40-77.5 uA over the trim) out of the diode stack at
* ncp. UP sources are copies of that stack 10/3 as wide: Icp = (10/3) I_ncp = 200 uA at code 8.
* The replica (UP copy -> always-on switches -> x -> always-on switches -> DN copy) carries Icp all
* the time; the amplifier moves the DN gate line ng until x = out, so Idn = Iup at every out.
* Matching (DR-9): each UP and DN source is a stack of 12 series l=20n slvt devices, 240 fins wide
* = 2880 fins of gate, at about 10 uA per fin-equivalent (moderate inversion, gm/Id about 8-9):
* sigma(dI/I) of one main/replica pair about 0.45 %, about 0.65 % for UP and DN together.
* Amplifier: two stages. PMOS-input pair (lvt, weak inversion, 1600 fins of gate each) on an NMOS
* slvt stacked mirror, then an NMOS common-source stack against a PMOS source, driving ng directly;
* Miller rz-cc from ng to o1. Loop: x integrates on cx (second integrator); rz gives the zero.
* Loop stability has NOT been checked by a transient yet (see the design notes).
* Switch nodes ua2, db2: while up = dn = 0 the link devices tie them to each other and to x (held
* at out), so they sit at out when a pulse begins (no charge sharing) and the off switches see no
* drain-source voltage (no leakage). The link opens whenever either pulse is high, so the DC
* states up=1/dn=0 and up=0/dn=1 measure the true UP and DN currents.
* pre = 1 ties out to vmid and opens both switches (via en); pump_en = 0 opens both switches.
.subckt cp up upb dn dnb ncp pre pump_en vmid out vdd vss

* ---- PMOS current sources: diode stack at ncp, UP main, UP replica ----
npd1 pd1 ncp vdd vdd pmos_slvt l=20n nfin=4 m=18   $ diode stack: 72 fins wide x 12 = 3/10 of an UP source; bias sinks I_ncp here
npd2 pd2 ncp pd1 vdd pmos_slvt l=20n nfin=4 m=18
npd3 pd3 ncp pd2 vdd pmos_slvt l=20n nfin=4 m=18
npd4 pd4 ncp pd3 vdd pmos_slvt l=20n nfin=4 m=18
npd5 pd5 ncp pd4 vdd pmos_slvt l=20n nfin=4 m=18
npd6 pd6 ncp pd5 vdd pmos_slvt l=20n nfin=4 m=18
npd7 pd7 ncp pd6 vdd pmos_slvt l=20n nfin=4 m=18
npd8 pd8 ncp pd7 vdd pmos_slvt l=20n nfin=4 m=18
npd9 pd9 ncp pd8 vdd pmos_slvt l=20n nfin=4 m=18
npd10 pd10 ncp pd9 vdd pmos_slvt l=20n nfin=4 m=18
npd11 pd11 ncp pd10 vdd pmos_slvt l=20n nfin=4 m=18
npd12 ncp ncp pd11 vdd pmos_slvt l=20n nfin=4 m=18
npu1 pu1 ncp vdd vdd pmos_slvt l=20n nfin=4 m=60   $ UP source: 240 fins x 12 series = 2880 fins of gate (DR-9), 200 uA at code 8
npu2 pu2 ncp pu1 vdd pmos_slvt l=20n nfin=4 m=60
npu3 pu3 ncp pu2 vdd pmos_slvt l=20n nfin=4 m=60
npu4 pu4 ncp pu3 vdd pmos_slvt l=20n nfin=4 m=60
npu5 pu5 ncp pu4 vdd pmos_slvt l=20n nfin=4 m=60
npu6 pu6 ncp pu5 vdd pmos_slvt l=20n nfin=4 m=60
npu7 pu7 ncp pu6 vdd pmos_slvt l=20n nfin=4 m=60
npu8 pu8 ncp pu7 vdd pmos_slvt l=20n nfin=4 m=60
npu9 pu9 ncp pu8 vdd pmos_slvt l=20n nfin=4 m=60
npu10 pu10 ncp pu9 vdd pmos_slvt l=20n nfin=4 m=60
npu11 pu11 ncp pu10 vdd pmos_slvt l=20n nfin=4 m=60
npu12 ua ncp pu11 vdd pmos_slvt l=20n nfin=4 m=60
npr1 pr1 ncp vdd vdd pmos_slvt l=20n nfin=4 m=60   $ UP replica source: identical to the UP source
npr2 pr2 ncp pr1 vdd pmos_slvt l=20n nfin=4 m=60
npr3 pr3 ncp pr2 vdd pmos_slvt l=20n nfin=4 m=60
npr4 pr4 ncp pr3 vdd pmos_slvt l=20n nfin=4 m=60
npr5 pr5 ncp pr4 vdd pmos_slvt l=20n nfin=4 m=60
npr6 pr6 ncp pr5 vdd pmos_slvt l=20n nfin=4 m=60
npr7 pr7 ncp pr6 vdd pmos_slvt l=20n nfin=4 m=60
npr8 pr8 ncp pr7 vdd pmos_slvt l=20n nfin=4 m=60
npr9 pr9 ncp pr8 vdd pmos_slvt l=20n nfin=4 m=60
npr10 pr10 ncp pr9 vdd pmos_slvt l=20n nfin=4 m=60
npr11 pr11 ncp pr10 vdd pmos_slvt l=20n nfin=4 m=60
npr12 ra ncp pr11 vdd pmos_slvt l=20n nfin=4 m=60
* ---- NMOS current sinks: DN main, DN replica; gate line ng from the amplifier ----
ndn1 dn1 ng vss vss nmos_slvt l=20n nfin=4 m=60   $ DN sink: 240 fins x 12 series = 2880 fins of gate (DR-9)
ndn2 dn2 ng dn1 vss nmos_slvt l=20n nfin=4 m=60
ndn3 dn3 ng dn2 vss nmos_slvt l=20n nfin=4 m=60
ndn4 dn4 ng dn3 vss nmos_slvt l=20n nfin=4 m=60
ndn5 dn5 ng dn4 vss nmos_slvt l=20n nfin=4 m=60
ndn6 dn6 ng dn5 vss nmos_slvt l=20n nfin=4 m=60
ndn7 dn7 ng dn6 vss nmos_slvt l=20n nfin=4 m=60
ndn8 dn8 ng dn7 vss nmos_slvt l=20n nfin=4 m=60
ndn9 dn9 ng dn8 vss nmos_slvt l=20n nfin=4 m=60
ndn10 dn10 ng dn9 vss nmos_slvt l=20n nfin=4 m=60
ndn11 dn11 ng dn10 vss nmos_slvt l=20n nfin=4 m=60
ndn12 db ng dn11 vss nmos_slvt l=20n nfin=4 m=60
ndr1 dr1 ng vss vss nmos_slvt l=20n nfin=4 m=60   $ DN replica sink: identical to the DN sink
ndr2 dr2 ng dr1 vss nmos_slvt l=20n nfin=4 m=60
ndr3 dr3 ng dr2 vss nmos_slvt l=20n nfin=4 m=60
ndr4 dr4 ng dr3 vss nmos_slvt l=20n nfin=4 m=60
ndr5 dr5 ng dr4 vss nmos_slvt l=20n nfin=4 m=60
ndr6 dr6 ng dr5 vss nmos_slvt l=20n nfin=4 m=60
ndr7 dr7 ng dr6 vss nmos_slvt l=20n nfin=4 m=60
ndr8 dr8 ng dr7 vss nmos_slvt l=20n nfin=4 m=60
ndr9 dr9 ng dr8 vss nmos_slvt l=20n nfin=4 m=60
ndr10 dr10 ng dr9 vss nmos_slvt l=20n nfin=4 m=60
ndr11 dr11 ng dr10 vss nmos_slvt l=20n nfin=4 m=60
ndr12 rb ng dr11 vss nmos_slvt l=20n nfin=4 m=60

* ---- enable and switch devices: main path and its always-on replica ----
nue ua2 enb ua vdd pmos_lvt l=20n nfin=4 m=24     $ UP enable, static gate: 96 fins keeps its drop near 15 mV
nus out upb ua2 vdd pmos_lvt l=20n nfin=4 m=12    $ UP switch: 48 fins, about 30 mV drop at 200 uA; lvt: leak low when off
nde db2 en db vss nmos_lvt l=20n nfin=4 m=24      $ DN enable, static gate, as nue
nds out dn db2 vss nmos_lvt l=20n nfin=4 m=12     $ DN switch, as nus
nrue ra2 vss ra vdd pmos_lvt l=20n nfin=4 m=24    $ replica of nue, always on
nrus x vss ra2 vdd pmos_lvt l=20n nfin=4 m=12     $ replica of nus, always on
nrde rb2 vdd rb vss nmos_lvt l=20n nfin=4 m=24    $ replica of nde, always on
nrds x vdd rb2 vss nmos_lvt l=20n nfin=4 m=12     $ replica of nds, always on

* ---- discharge (link) devices: while up = dn = 0, ua2 -- db2 -- x ----
nlkn ua2 idle db2 vss nmos_lvt l=20n nfin=4 m=16  $ carries Icp from the UP source into the DN sink while idle; lvt: off in the DC up-only/dn-only states, slvt leaked 0.25 % of Icp at ss 125 C
nlkp ua2 idleb db2 vdd pmos_lvt l=20n nfin=4 m=16 $ complement: passes 0.2-0.5 V either way; 64 fins each keep the idle drop small
ntxn db2 idle x vss nmos_lvt l=20n nfin=2         $ pins the linked nodes to x; carries only the UP-DN difference
ntxp db2 idleb x vdd pmos_lvt l=20n nfin=2        $ complement
ca ua2 vdd {2f*cap_scale}                          $ absorbs the upb edge coupled through nus
cb db2 vss {2f*cap_scale}                          $ absorbs the dn edge coupled through nds

* ---- precharge: pre = 1 ties out to vmid ----
nprn out pre vmid vss nmos_lvt l=20n nfin=4 m=2   $ about 1 kOhm at mid-rail, small beside the C1 charge time
nprp out preb vmid vdd pmos_lvt l=20n nfin=4 m=2  $ complement

* ---- static control logic (minimum devices) ----
npe_p peb pump_en vdd vdd pmos_lvt l=20n nfin=2   $ peb = not pump_en
npe_n peb pump_en vss vss nmos_lvt l=20n nfin=2
nen_pa en1 peb vdd vdd pmos_lvt l=20n nfin=2      $ en = nor(peb, pre): pump on and not precharging
nen_pb en pre en1 vdd pmos_lvt l=20n nfin=2
nen_na en peb vss vss nmos_lvt l=20n nfin=2
nen_nb en pre vss vss nmos_lvt l=20n nfin=2
nenb_p enb en vdd vdd pmos_lvt l=20n nfin=2       $ enb = not en
nenb_n enb en vss vss nmos_lvt l=20n nfin=2
npb_p preb pre vdd vdd pmos_lvt l=20n nfin=2      $ preb = not pre
npb_n preb pre vss vss nmos_lvt l=20n nfin=2
nid_pa id1 up vdd vdd pmos_lvt l=20n nfin=2       $ idle = nor(up, dn): both pulses low
nid_pb idle dn id1 vdd pmos_lvt l=20n nfin=2
nid_na idle up vss vss nmos_lvt l=20n nfin=1
nid_nb idle dn vss vss nmos_lvt l=20n nfin=1
nidb_p idleb idle vdd vdd pmos_lvt l=20n nfin=2   $ idleb = not idle
nidb_n idleb idle vss vss nmos_lvt l=20n nfin=2

* ---- error amplifier: two stages, x against out, output ng ----
* Stage 1: PMOS pair, NMOS stacked mirror; the mirror diode sits on the out side, the output o1 on
* the x side. Stage 2: NMOS common source on o1 (4x the mirror side's W/L) against a PMOS
* source from ncp, driving ng directly. The second stage's gain keeps o1 within a few mV of o1d over
* the whole out range, so stage 1 stays saturated and the offset small (the one-stage amplifier with
* a follower ran short at 125 C, see the design notes). x up -> o1 down -> ng up -> more DN replica.
* Sources copy the UP density from ncp: 4 series devices, 4 fins wide per 10 uA.
nat1 at1 ncp vdd vdd pmos_slvt l=20n nfin=4 m=1   $ tail source: 4 fins x 4 series, 10 uA
nat2 at2 ncp at1 vdd pmos_slvt l=20n nfin=4 m=1
nat3 at3 ncp at2 vdd pmos_slvt l=20n nfin=4 m=1
nat4 tl ncp at3 vdd pmos_slvt l=20n nfin=4 m=1
na1a s1 x tl vdd pmos_lvt l=20n nfin=4 m=200     $ input (x): 800 fins x 2 series = 1600 fins of gate, weak inversion (offset sigma about 0.7 mV); lvt keeps the tail node high enough at low out
na1b o1 x s1 vdd pmos_lvt l=20n nfin=4 m=200
na2a s2 out tl vdd pmos_lvt l=20n nfin=4 m=200   $ input (out): as na1a
na2b o1d out s2 vdd pmos_lvt l=20n nfin=4 m=200
nml1 ml1 o1d vss vss nmos_slvt l=20n nfin=4 m=50   $ mirror load diode (out side): 200 fins x 8 series = 1600 fins of gate, slvt keeps o1d low (about 0.11 V at ss 125 C) under the pair's drains
nml2 ml2 o1d ml1 vss nmos_slvt l=20n nfin=4 m=50
nml3 ml3 o1d ml2 vss nmos_slvt l=20n nfin=4 m=50
nml4 ml4 o1d ml3 vss nmos_slvt l=20n nfin=4 m=50
nml5 ml5 o1d ml4 vss nmos_slvt l=20n nfin=4 m=50
nml6 ml6 o1d ml5 vss nmos_slvt l=20n nfin=4 m=50
nml7 ml7 o1d ml6 vss nmos_slvt l=20n nfin=4 m=50
nml8 o1d o1d ml7 vss nmos_slvt l=20n nfin=4 m=50
nmo1 mo1 o1d vss vss nmos_slvt l=20n nfin=4 m=50   $ mirror load output (x side, o1): identical to the diode
nmo2 mo2 o1d mo1 vss nmos_slvt l=20n nfin=4 m=50
nmo3 mo3 o1d mo2 vss nmos_slvt l=20n nfin=4 m=50
nmo4 mo4 o1d mo3 vss nmos_slvt l=20n nfin=4 m=50
nmo5 mo5 o1d mo4 vss nmos_slvt l=20n nfin=4 m=50
nmo6 mo6 o1d mo5 vss nmos_slvt l=20n nfin=4 m=50
nmo7 mo7 o1d mo6 vss nmos_slvt l=20n nfin=4 m=50
nmo8 o1 o1d mo7 vss nmos_slvt l=20n nfin=4 m=50
ncs1 cs1 o1 vss vss nmos_slvt l=20n nfin=4 m=100  $ stage 2 common source: 400 fins x 4 series, 4x the mirror's width over length: 20 uA at o1 = o1d
ncs2 cs2 o1 cs1 vss nmos_slvt l=20n nfin=4 m=100
ncs3 cs3 o1 cs2 vss nmos_slvt l=20n nfin=4 m=100
ncs4 ng o1 cs3 vss nmos_slvt l=20n nfin=4 m=100
nfs1 fs1 ncp vdd vdd pmos_slvt l=20n nfin=4 m=2   $ stage 2 source: 8 fins x 4 series, 20 uA; high output resistance for the stage's gain
nfs2 fs2 ncp fs1 vdd pmos_slvt l=20n nfin=4 m=2
nfs3 fs3 ncp fs2 vdd pmos_slvt l=20n nfin=4 m=2
nfs4 ng ncp fs3 vdd pmos_slvt l=20n nfin=4 m=2
rz o1 oz {5k*res_scale}                           $ Miller zero: puts a zero below the loop crossover
cc oz ng {2p*cap_scale}                           $ Miller capacitor: stage 1 integrates (gm1/cc), splits the ng pole out
cx x vss {2p*cap_scale}                           $ replica node: the second integrator of the loop (DN replica gm into cx)
cng ng vss {0.2p*cap_scale}                        $ holds the DN gate line against pulse kicks

* ---- wire loads on every internal net ----
cw_pd1 pd1 vss {wire_local*wire_pump}
cw_pd2 pd2 vss {wire_local*wire_pump}
cw_pd3 pd3 vss {wire_local*wire_pump}
cw_pd4 pd4 vss {wire_local*wire_pump}
cw_pd5 pd5 vss {wire_local*wire_pump}
cw_pd6 pd6 vss {wire_local*wire_pump}
cw_pd7 pd7 vss {wire_local*wire_pump}
cw_pd8 pd8 vss {wire_local*wire_pump}
cw_pd9 pd9 vss {wire_local*wire_pump}
cw_pd10 pd10 vss {wire_local*wire_pump}
cw_pd11 pd11 vss {wire_local*wire_pump}
cw_pu1 pu1 vss {wire_local*wire_pump}
cw_pu2 pu2 vss {wire_local*wire_pump}
cw_pu3 pu3 vss {wire_local*wire_pump}
cw_pu4 pu4 vss {wire_local*wire_pump}
cw_pu5 pu5 vss {wire_local*wire_pump}
cw_pu6 pu6 vss {wire_local*wire_pump}
cw_pu7 pu7 vss {wire_local*wire_pump}
cw_pu8 pu8 vss {wire_local*wire_pump}
cw_pu9 pu9 vss {wire_local*wire_pump}
cw_pu10 pu10 vss {wire_local*wire_pump}
cw_pu11 pu11 vss {wire_local*wire_pump}
cw_pr1 pr1 vss {wire_local*wire_pump}
cw_pr2 pr2 vss {wire_local*wire_pump}
cw_pr3 pr3 vss {wire_local*wire_pump}
cw_pr4 pr4 vss {wire_local*wire_pump}
cw_pr5 pr5 vss {wire_local*wire_pump}
cw_pr6 pr6 vss {wire_local*wire_pump}
cw_pr7 pr7 vss {wire_local*wire_pump}
cw_pr8 pr8 vss {wire_local*wire_pump}
cw_pr9 pr9 vss {wire_local*wire_pump}
cw_pr10 pr10 vss {wire_local*wire_pump}
cw_pr11 pr11 vss {wire_local*wire_pump}
cw_dn1 dn1 vss {wire_local*wire_pump}
cw_dn2 dn2 vss {wire_local*wire_pump}
cw_dn3 dn3 vss {wire_local*wire_pump}
cw_dn4 dn4 vss {wire_local*wire_pump}
cw_dn5 dn5 vss {wire_local*wire_pump}
cw_dn6 dn6 vss {wire_local*wire_pump}
cw_dn7 dn7 vss {wire_local*wire_pump}
cw_dn8 dn8 vss {wire_local*wire_pump}
cw_dn9 dn9 vss {wire_local*wire_pump}
cw_dn10 dn10 vss {wire_local*wire_pump}
cw_dn11 dn11 vss {wire_local*wire_pump}
cw_dr1 dr1 vss {wire_local*wire_pump}
cw_dr2 dr2 vss {wire_local*wire_pump}
cw_dr3 dr3 vss {wire_local*wire_pump}
cw_dr4 dr4 vss {wire_local*wire_pump}
cw_dr5 dr5 vss {wire_local*wire_pump}
cw_dr6 dr6 vss {wire_local*wire_pump}
cw_dr7 dr7 vss {wire_local*wire_pump}
cw_dr8 dr8 vss {wire_local*wire_pump}
cw_dr9 dr9 vss {wire_local*wire_pump}
cw_dr10 dr10 vss {wire_local*wire_pump}
cw_dr11 dr11 vss {wire_local*wire_pump}
cw_at1 at1 vss {wire_local*wire_pump}
cw_at2 at2 vss {wire_local*wire_pump}
cw_at3 at3 vss {wire_local*wire_pump}
cw_ml1 ml1 vss {wire_local*wire_pump}
cw_ml2 ml2 vss {wire_local*wire_pump}
cw_ml3 ml3 vss {wire_local*wire_pump}
cw_ml4 ml4 vss {wire_local*wire_pump}
cw_ml5 ml5 vss {wire_local*wire_pump}
cw_ml6 ml6 vss {wire_local*wire_pump}
cw_ml7 ml7 vss {wire_local*wire_pump}
cw_mo1 mo1 vss {wire_local*wire_pump}
cw_mo2 mo2 vss {wire_local*wire_pump}
cw_mo3 mo3 vss {wire_local*wire_pump}
cw_mo4 mo4 vss {wire_local*wire_pump}
cw_mo5 mo5 vss {wire_local*wire_pump}
cw_mo6 mo6 vss {wire_local*wire_pump}
cw_mo7 mo7 vss {wire_local*wire_pump}
cw_fs1 fs1 vss {wire_local*wire_pump}
cw_fs2 fs2 vss {wire_local*wire_pump}
cw_fs3 fs3 vss {wire_local*wire_pump}
cw_cs1 cs1 vss {wire_local*wire_pump}
cw_cs2 cs2 vss {wire_local*wire_pump}
cw_cs3 cs3 vss {wire_local*wire_pump}
cw_ua2 ua2 vss {wire_local*wire_pump}
cw_db2 db2 vss {wire_local*wire_pump}
cw_ra ra vss {wire_local*wire_pump}
cw_ra2 ra2 vss {wire_local*wire_pump}
cw_rb rb vss {wire_local*wire_pump}
cw_rb2 rb2 vss {wire_local*wire_pump}
cw_ua ua vss {wire_local*wire_pump}
cw_db db vss {wire_local*wire_pump}
cw_x x vss {wire_local*wire_pump}
cw_ng ng vss {wire_local*wire_pump}
cw_en en vss {wire_local*wire_pump}
cw_en1 en1 vss {wire_local*wire_pump}
cw_enb enb vss {wire_local*wire_pump}
cw_peb peb vss {wire_local*wire_pump}
cw_preb preb vss {wire_local*wire_pump}
cw_idle idle vss {wire_local*wire_pump}
cw_idleb idleb vss {wire_local*wire_pump}
cw_id1 id1 vss {wire_local*wire_pump}
cw_o1 o1 vss {wire_local*wire_pump}
cw_o1d o1d vss {wire_local*wire_pump}
cw_s1 s1 vss {wire_local*wire_pump}
cw_s2 s2 vss {wire_local*wire_pump}
cw_tl tl vss {wire_local*wire_pump}
cw_oz oz vss {wire_local*wire_pump}
.ends cp
