* buf: output clock buffer, ls's full-swing ck to the serializer's 20 fF clock load (clk_out).
* Two static CMOS inverters (non-inverting: ck rising gives clk_out rising), lvt, minimum length
* for speed. The load is 20 fF + 1 fF of block wire; the final stage is sized for the 20-80 % edge,
* the first for a small load on ck. Two stages, not four: one fanout of about 6 ends in a
* 44-fin stage, which meets the edge at ss with the least delay and power (in a design sweep, not
* kept as a bench, four stages 2/3, 4/5, 8/10, 16/20 gave the same edge with about 4 ps more delay
* and 10 % more power at tt than two stages 3/4, 16/20).
* Rising delay is N1 + P2, falling delay P1 + N2: with P/N about 1.2-1.3 in both stages the two
* paths match within 0.5 ps at tt, ss and ff (the chain adds -0.2 % to the duty cycle at each).
* Effective input load about 0.4 fF (3 + 4 fins). Figures: the buf characterisation bench
* (benches/buf_char.py), 4 GHz, at tt 25 C, ss 125 C and ff -40 C.
.subckt buf ck clk_out vdd vss
nn1 x ck vss vss nmos_lvt l=20n nfin=3        $ input stage pull-down: 3 fins keep ck's load small (ls drives it and the divider)
np1 x ck vdd vdd pmos_lvt l=20n nfin=4        $ input stage pull-up: 4 fins, about 1.3x the NMOS, so x rises as fast as it falls
nn2 clk_out x vss vss nmos_lvt l=20n nfin=20  $ output pull-down: 20 fins give a 20-80 % fall of 14 ps (tt), 20 ps (ss 125 C) into 21 fF
np2 clk_out x vdd vdd pmos_lvt l=20n nfin=24  $ output pull-up: 24 fins, 1.2x the NMOS: rise 15 ps (tt), 23 ps (ss 125 C); delays match stage 1's 1.3x
cw1 x vss {wire_local}                        $ local wire load on the inner net
.ends buf
