* petring: the top level. Only the wires between the blocks; each block is its own file in spice/.
* Every net here carries {wire_block} to vss (1 fF, the specification's wire between blocks),
* times {wire_pump} where it touches the pump and {wire_ring} where it touches the ring.
* Ports: architecture, "Blocks and ports". Control pins are static CMOS levels.
.subckt petring ref iref rst_n bias_en settle pre pump_en b0 b1 b2 b3 icp0 icp1 icp2 icp3
+ sel0 sel1 div_rst_n clk_out fb near vctrl vdd vss
xpfd  ref fb rst_n up upb dn dnb near vdd vss pfd
xcp   up upb dn dnb ncp pre pump_en vmid vctrl vdd vss cp
xlf   vctrl vss lf
xbias iref bias_en icp0 icp1 icp2 icp3 ncp ndac vmid vdd vss bias
xv2i  vctrl b0 b1 b2 b3 ndac settle ictl vdd vss v2i
xring ictl outp outn vdd vss ring
xls   outp outn ck vdd vss ls
xdiv  ck sel0 sel1 div_rst_n fb vdd vss div
xbuf  ck clk_out vdd vss buf
* wires between blocks
cw_ref      ref      vss {wire_block}
cw_iref     iref     vss {wire_block}
cw_rst_n    rst_n    vss {wire_block}
cw_bias_en  bias_en  vss {wire_block}
cw_settle   settle   vss {wire_block}
cw_pre      pre      vss {wire_block*wire_pump}
cw_pump_en  pump_en  vss {wire_block*wire_pump}
cw_b0       b0       vss {wire_block}
cw_b1       b1       vss {wire_block}
cw_b2       b2       vss {wire_block}
cw_b3       b3       vss {wire_block}
cw_icp0     icp0     vss {wire_block}
cw_icp1     icp1     vss {wire_block}
cw_icp2     icp2     vss {wire_block}
cw_icp3     icp3     vss {wire_block}
cw_sel0     sel0     vss {wire_block}
cw_sel1     sel1     vss {wire_block}
cw_div_rst_n div_rst_n vss {wire_block}
cw_clk_out  clk_out  vss {wire_block}
cw_fb       fb       vss {wire_block}
cw_near     near     vss {wire_block}
cw_vctrl    vctrl    vss {wire_block*wire_pump}
cw_up       up       vss {wire_block*wire_pump}
cw_upb      upb      vss {wire_block*wire_pump}
cw_dn       dn       vss {wire_block*wire_pump}
cw_dnb      dnb      vss {wire_block*wire_pump}
cw_ncp      ncp      vss {wire_block*wire_pump}
cw_vmid     vmid     vss {wire_block*wire_pump}
cw_ndac     ndac     vss {wire_block}
cw_ictl     ictl     vss {wire_block*wire_ring}
cw_outp     outp     vss {wire_block*wire_ring}
cw_outn     outn     vss {wire_block*wire_ring}
cw_ck       ck       vss {wire_block}
.ends petring
