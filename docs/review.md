# petring — the project's review table

Each finding of the design review of the plan (petring design review, DR-1 to DR-10), each case of
the second review (issue 4), each finding of the review of the first-cut loop (FC-1 to FC-11) and
each finding of the review of the calibrated loop (CL-1 to CL-9 and its minor points), of the review
of the finished specification (FS-1 to FS-10), of the plan's additions (PR-1 to PR-5) and of the
fractional mode's first plan (QR-1 to QR-5) is owed a run or a test. This table names it, or says which part it waits
for. "Built" means the part exists in this repository; the figures are in the README's table of results,
each with its run.

## First review (DR-1 to DR-10)

| finding | what covers it | state |
|---|---|---|
| DR-1 trim law counted N twice | `bias` trims the pump as 16 + code units, the same linear law as the band DAC's (16 + band at the lock point); the logic's reset trim table (code = band for the first band plan; round(1.308 b − 3.70), 0..15, for the plan of 85 µA steps that FC-11 asked for) gives each lock current the same pump current, so Icp follows I_ictl(band) and not N. Run: `model` bw_mhz and pm_deg for each mode at tt, ss and ff (README, results), on Icp measured at every trim code. Planted fault `tests/faults/trim_against_band.patch` (legs weighted against the band law) fails `loop_bandwidth` | built |
| DR-2 band search could end on a band that cannot reach | `v2i` band plan: span ≥ step + 5 %; `vco` overlap_pct for every pair. The logic keeps the nearest band (never the highest not above). cocotb cases (`logic`, Icarus and Verilator): `dr2_target_sweep_ss` (11 targets across one band step of the ss table), `dr2_just_above_tt`, `search_sweep_tt`, `search_coarse_slip_tt`; `model` cold start at ss. Planted fault `tests/faults/search_highest_not_above.patch` fails `logic_failures` | built |
| DR-3 relock from the current band could not span ÷6 ↔ ÷8 | the logic re-runs the whole search from mid-scale on every mode write; cocotb cases `dr3_six_eight_ss` and `mode_changes_tt/ss/ff`; `model` relock_us for all six changes at every corner | built |
| DR-4 lock flag without phase; stopped fb read as locked | `pfd`'s `near`; the logic's lock needs `near` for 16 consecutive samples and a right count; the count window has a time-out, a missing count reads 0. cocotb cases `dr4_offset_40ps` (on the widest measured window, ±39 ps at ss), `dr4_fb_stops` (lol within 1 µs), `fb_stop_restart`; the cold-start cases check the model's true phase error when lock rises | built |
| DR-5 the locked run measured its own start-up | `loop` starts from the lock point (vctrl bracketed to ≤ 0.2 mV on a settled window of the transistor oscillator, `.ic` on C1 and C2) with 10 ps of error (FC-1) and prints spe_drift_ps for `loop_settled`, met at every corner (README). The run with C1 started ±2 mV off at ss (`make dr5`, benches/wholeloop.py loop --c1-offset-mv 0 2 -2), attempt 1, on commit 49d9ee0's circuits and the 40-cycle run: spe_ps 2.660 → 6.661 ps at +2 mV (drift 1.125 ps: loop_settled fails, as it must) and 1.505 ps at −2 mV (a move of −1.155 ps of spe_ps, +4.17 ps of the signed mean, with drift 0.846 ps: not caught). Attempt 2, on ecdd54a's tree (the repaired pump, the 100-cycle run: spe_ps over cycles 91–100, spe_drift_ps the worse of 21–30 against 31–40 and 81–90 against 91–100): spe_ps 2.064 → 3.805 ps at +2 mV (drift 1.184 ps: caught) and 0.824 ps at −2 mV (a move of −1.241 ps with drift 0.913 ps: not caught). Analysis (docs/design-notes.md, "Whole loop and benches"; benches/dr5_model.py): with one slow root drift/move is e^(10 Tref/τ) − 1 over 40 cycles (flags every move over 1 ps only for τ ≤ 28.9 ns) and (e^(10 Tref/τ) − 1) e^(60 Tref/τ) over 100 (τ ≤ 88 ns), against about 100 ns that the run's ratios 0.74 / 0.68 give; the model on the ss parameter file agrees (−2 mV: move +1.118 ps, drift 0.874 ps). Attempt 3, on 1e391cd's tree (the near section in the pfd): a project row `loop_start_settled` holds the same drift to 0.5 ps (signoff/petring.toml, with its reason). Runs at ss, `benches/wholeloop.py loop --corner ss --c1-offset-mv=0` and `=-2` (the −2 mV run as the plain loop bench, which stopped on its start checks after its 100 cycles; its summary line read): unmoved spe_ps 2.789 ps, drift 0.114 / 0.071 ps; −2 mV: mean of cycles 91–100 −1.546 ps (spe_ps 1.546, a move of −1.243 ps; the signed mean −4.33 ps), drift 0.917 ps (21–30 against 31–40) and 0.248 ps (81–90 against 91–100): over 0.5, so `loop_start_settled` fails, as DR-5 asks; +2 mV not run on this tree (ecdd54a's: drift 1.184 ps) | met with the project row `loop_start_settled` (0.5 ps; the clean-clone run's unmoved figures in the README) |
| DR-6 model tables stopped at 0.2–0.5 V | the `model` bench measures f(band, vctrl) and the pump table from 0 to vdd at its corner (benches/params.py); the model clamps to the measured curves (model/params.py). The `model` cold start runs on them. The transistor closing run at ss started 1 ns off (`make dr6`, benches/wholeloop.py dr6, run on e54baf5): 230 cycles (the model's 151 to within 10 ps × 1.5) against the model on parameters measured in the same run, tables 0 to vdd; worst difference 68.3 ps (6.9 % of the 993 ps start) at cycle 10, the model pulling in about two cycles faster (zero crossing at cycle 16 against 18, undershoot −87.9 against −100.5 ps); both within 10 ps of their settled error from cycle 139, inside the near window for good from cycle 81 (model) and 89 (transistors); vctrl peak 0.567 / 0.549 V (docs/design-notes.md, "Whole loop and benches") | built and run |
| DR-7 source-follower V-to-I clipped at ss | `v2i` forces vctrl across R0 through a PMOS with the mirror's drain held to the R0 node; `vco` at ss writes ictl and frequency against vctrl for every band | built |
| DR-8 reference-mirror noise reached the ring unfiltered | `v2i` low-passes the DAC gate line (pole ≤ 0.5 MHz: 6 pF, 0.09 MHz at tt, ideal R and C), shorted while `settle` = 1, and since the FC-9 repair also the DAC regulator's reference input (200 kΩ / 5 pF, shorted while `settle` = 1). Opening the shorts lets a leakage of about 1 nA drop across the filter: ictl drifts by −0.31 to −1.00 % with about Rf Cf (case 2 below), which the `model` bench measures and the model carries. The `model` bench prints rj_ps with each source's share (benches/noise.py: the ring's ISF from charge kicks and `.noise` at its cycle's bias points; `.noise` of the V-to-I, DAC, bias, pump; model/noise.py through the loop); V-to-I and DAC 1.34 ps of 3.07 ps at tt (README, results); `docs/phase-noise.png` | built |
| DR-9 hundreds of fins could not match the pump | `cp` current sources as series stacks; the review's 2,000–4,000 fins of gate gave σ ≈ 1.1 % and a worst seed of 2.42 %, so the stacks are 24 × 480 fins (11,520 fins of gate) at the same W/L; `pump_seeds` over seeds 1–30 at every corner (the sign-off run of commit 6058ee1 in a clean clone) | built |
| DR-10 divider and level shifter slower than the ring | `vco` div_headroom_pct (ls + div pass limit over the ring's band 15 at vctrl = vdd) at every corner and at −40 and 125 °C: the divider passes 17–23 GHz against a ring top of 4.7–6.6 GHz (the sign-off run of commit 6058ee1 in a clean clone); the divider repaired for FC-4 keeps it (`vco` at every corner, README). The model's divider drops edges above the limit it measures at its corner (benches/params.py div.max_hz, the same ls + div run; above it the count rate falls as fm (1 − 4 (f/fm − 1)), model/loop.py), and the cold start and relock from vdd run with it; the `model` bench at tt on afd536a gives the same figures as on bfb274e (limit 21.46 GHz, far above the table). Logic case `dr10_divider_limit_ss` (Icarus and Verilator): the ss file with the limit between bands 11 and 12 at vmid, in the search's path: the search climbs to band 15 and sets cal_fail at 1.30 µs with lock low; between bands 12 and 13: band 11, lock at 1.84 µs (docs/design-notes.md, model) | built |

## Second review (issue 4)

| case | what covers it | state |
|---|---|---|
| 1. phase margin computed without the V-to-I pole | The project's row `v2i_pole` (≥ 200 MHz, `vco` at every corner and at −40 and 125 °C) and the model: model/linear.py takes the V-to-I pole the `model` bench measures into pm_deg, and with it the ring's own pole and right-half-plane zero (benches/ringstep.py), which the model's first cut missed and which cost 6–12° (docs/design-notes.md, model and lf); the loop filter was re-tuned for them. Run: `model` pm_deg for each mode at every corner (README) | built |
| 2. the DAC's slow filter active during a relock search | The logic holds `settle` = 1 from the start of every search until the pump closes, mode writes included, and a failed search keeps it. cocotb case `settle_rule` (19 band moves and 3 mode writes, one mid-search) in Icarus and Verilator, and the same check in every mode-change case. At transistor level (benches/v2i_char.py, tt 25 °C) a band step with the filter active settles within 0.5 % at once (peak error 0.07 / 0.48 / 0.03 % for its three cases, `--what tran` at tt after CL-9's drivers; 0.078 µs before them); releasing `settle` moves ictl by −1.00 / −0.60 / −0.31 % at ss / tt / ff with τ 2.64 / 1.82 / 1.21 µs, about Rf Cf (benches/v2i_char.py settle_drift at ÷8's lock point; design runs, docs/design-notes.md, v2i): the `model` bench measures it at its corner (benches/params.py, v2i.settle_step as a share of f, settle_tau_s) and the model's cold start and relocks run with it (model/loop.py: the table is settle = 0, f / (1 + d) while settle = 1); at ss cold_lock_us 1.8434 → 1.9354, worst relock_us 1.0339 → 1.1259 (docs/design-notes.md, model) | built |

## Review of the first-cut loop (FC-1 to FC-11)

| finding | what covers it | state |
|---|---|---|
| FC-1 the locked run started in lock and never showed a correction | `loop` (benches/pll.py loop → benches/wholeloop.py): the lock point read on a settled window of the transistor oscillator, vctrl bracketed to ≤ 0.2 mV; the locked run started there with 10 ps of error, feedback late; the bench fails unless the error's distance from its settled value (the mean of cycles 31–40) has halved by cycles 9–11, the first cycle moves it towards that value (since CL-7; before, the halving was judged against zero), and every feedback period holds 8 ck periods. Run: `loop` at tt, ss and ff (README, results) | built |
| FC-2 the measurement tests could not tell which cycles a window covers | tests/test_measure.py: a phase step (0 ps for cycles 1–20, +100 ps after) asserting the window means, and feedback at twice the reference rate, which must raise | built |
| FC-3 the pump's error-amplifier loop had 8° of phase margin | cp's compensation redesigned; the project's row `pump_loop_pm` (≥ 45°, both switch states, out 0.2/0.35/0.5 V) from the `pump_loop` bench at every corner and at −40 and 125 °C, and a step of out showing ng settle (docs/design-notes.md, cp) | built |
| FC-4 the divider could stop for good on a mode change | div registers sel0 and sel1 (sampled at q0's fall, taken at the terminal count), decodes after the register, and its counter corrects itself (d2 = q1·(q0 + q2)). The project's row `div_stalls` from the `div_modes` bench: 48 mode-change cases (6 sel positions across the ck period of q0's fall plus the review's two at the terminal count, for each of the six changes) in six chained runs, and 27 illegal starts, at tt, ss and ff | built |
| FC-5 the ring's frequency follows the supply by design | the project's row `ring_supply_sens` (≤ 0.1 % of f per % of vdd): the `vco` bench runs the oscillator at vdd × 0.95, 1 and 1.05 at band 8 and at the band nearest 4.0 GHz, vctrl 0.35 V, every corner and −40/125 °C (supply_sens_pct); the `supply` bench (10 mV of 50 MHz on vdd, ring-to-buffer path on transistors with the loop's answer from the model) reads the stretch row. Three repairs of the swing reference were simulated and not taken (docs/design-notes.md, ring): a PMOS diode's drop (f spread 2.5 : 1 over temperature), the diode at its zero-temperature point (1.56–1.80 : 1 over process; band 0 cannot reach 2.9 GHz at ff), and the architecture's I·R from the 10 µA reference (f spread 2.2–3.2 : 1 over the locked corners, the ring at 3.29 GHz at its 0.6 mA floor at ff −40 °C: no 16-band plan meets vco_fmin; best 0.09 %/% at ff −40 °C with cascoded tails). The V-to-I's own supply dependence was repaired (≤ 0.016 %/% to 0.5 V) | run built; the row is unmet after three recorded attempts and stays on `signoff/pending` with the first cut's figure (`petring:spec:ring_supply_sens`) |
| FC-6 the level shifter was designed for more swing than the ring gives | attempt 2 (spice/ls.sp; docs/design-notes.md, ls and div): a degenerated NMOS pair with resistor loads buffers the ring (one 6-fin gate a side), its outputs AC-coupled (8 fF) into self-biased inverters, so the ring's common mode, the pair's offset and the inverters' thresholds drop out of the duty; the `duty` bench drives the level shifter with the ring itself (ring, ls, div and buf at the corner's 4.0 GHz point, unseeded and seeds 1-30): design runs on 12b2544's tree and the clean-clone run of 0f92d55 alike 49.08-51.18 / 48.58-51.24 / 48.48-51.54 % at tt / ss / ff against 48-52 (README, duty_cycle); the `vco` bench drives ls + div for the divider headroom at the smallest swing its own ring run measured, from that level's top (230.9-271.9 % over the corners at -40 and 125 C, clean-clone run of 0f92d55). Attempt 1 (the ring AC-coupled directly, 12 fF) met the duty row but was reverted after the whole-loop lock-point search failed at tt and ss in the clean-clone run of 326877b; with attempt 2 that search's bracket windows are 4 ns (the 2.5 ns window's halves carried the integration's noise: design notes) | met (attempt 2) |
| FC-7 the `near` window had 4 ps to spare at ss | `pfd_near` (spice/pfd.sp): flip-flops sample fb's edge on ref's RC branch and fb's RC branch on ref's edge, not up/dn, so the reset loop leaves the window; the window is an ideal R into the receiver's gate capacitance (which moves against R over the locked corners) less a branch of gate stages; the core's reset loop keeps its former load (reset pulse 31.744 / 43.168 / 24.570 ps at tt / ss / ff against 31.730 / 43.155 / 24.556, `benches/params.py --pfd-only`). The `near` bench and the project's row `near_window` (worst \| \|edge\| − 25 ps \| over both edges, unseeded and seeds 1–30, ≤ 5 ps, every corner at −40 and 125 °C in sign-off; 25 °C in the design runs below). Run: `signoff sim signoff/petring.toml near -j 2 --corner C --at temp=-40,25,125`: tt 3.23 / 2.14 / 2.55 ps (commits 54e22f8 and b1d87c4), ss 4.38 / 3.29 / 2.55, ff 1.95 / 2.50 / 3.65 (commit 217c1c6): met; the case files' PFD part measured again (commit 8d53466: near ±26.2/26.3 ps tt, ±23.7/23.8 ss and ff to the model bench's ±1.25 ps); the logic's 40 ps case on the widest (tt) passes in Icarus and Verilator, and the whole logic bench (`python3 benches/logic.py`) reads failures = 0; `docs/near-window.png`. Open: the window rests on R following the device corner (R alone crossed: ss −7/+9 ps, ff −44/+42 ps; `signoff/pending` fc7_near_crossed_r), and the bench takes 4–6 min of CPU a corner-temperature, over the 3 min asked (docs/design-notes.md, pfd) | built; open: the margin with R crossed |
| FC-8 the pump lost its DN current near vdd | cp has a floor for the DN current near vdd; the pump table reaches vdd at every corner and temperature (`pump`, the project's row `pump_table_reach`: how far short of 0 V or vdd the table stops, at most 0 mV); the model closes the loop from vctrl at vdd in each mode at every corner (`model`, printed in its log) | built |
| FC-9 the V-to-I's drain equaliser was railed at the lock points | `v2i`: MP1's and MP2's drains both held at or above 0.75 vdd (A3 on a series device), A2 a two-stage amplifier holding MP2's drain on MP1's. The project's row `v2i_copy` (≤ 1 %): the worst copy error over vctrl 0.1–0.6 V at bands 0, 8, 15, printed by `vco` at every corner and at −40 and 125 °C (README, results) | built |
| FC-10 CI failed on a fresh machine | `.ci/run` and `make setup` make build/venv and use it (numpy ≥ 2 pinned in requirements.txt); the README's two commands are `make setup lock` and `make test`, and `.ci/run` calls `make test`. Run: `.ci/run` in a clean clone with an empty HOME | built |
| FC-11 the ring's range rests on its capacitors spreading against the device corner | the band plan was moved (spice/v2i.sp: 85 µA steps on a 500 µA base, the logic's trim table re-fitted, DR-1) so that the ends are set with the passive spread crossed: `make wire-report` runs the `vco` bench at ss with R and C −20 % and at ff with +20 %, at −40 and 125 °C, into `docs/wire-report.md`; before the fix band 0 at 0.2 V read 3.573 GHz at ss crossed −40 °C, after it 2.571 GHz (`signoff sim vco` on a11cc92, and again on 1d509bc for `docs/wire-report.md`; every oscillator row met crossed both ways) | built |

## Review of the calibrated loop (CL-1 to CL-9)

Held on the sign-off run of commit ee56156; repaired in the review-repairs issue. The rows whose
wording the locked limits changed with this review (loop_bandwidth and phase_margin at both ends of
the kept band's lock range on the pump's measured charge slope; random_jitter as the worst of the
three modes) are now measured as they read. Figures: the design runs named in `docs/design-notes.md`
and the README's table of results (the sign-off run).

| finding | what covers it | state |
|---|---|---|
| CL-1 the pump's charge slope near lock exceeds the table's current | spice/pfd.sp: each output through a tapered two-stage driver (6 then 20 fins) sized for the pump's 96-fin switch gates, the same each way; benches/pfd_char.py loads each output with the real switch and prints the gate levels (ss 125 °C: the gates reach −0.010 to 0.702 V, were 0.601 V at the peak). benches/charge_slope.py (PFD, pump, bias and filter on transistors, ideal edges behind 1 kΩ) gives the slope of net charge a cycle within ±8 ps of the settled offset; benches/params.py measures it for each mode's kept band's code at its lock point and both lock-range ends (pump.slope), model/linear.py and model/loop.py use it, the step bench's file carries it. slope/Icp 0.91–0.97 at tt, ss and ff (was 1.17–1.35) | built |
| CL-2 the search's tolerance is narrower than half a band step | TOL 7 counts of 68 (the worst step as built, 17.5 % at tt −40 °C band 0 → 1: half of it 5.95 counts, plus one); cocotb `cl2_six_mid_step_{tt,tt_cold,ss_crossed,ff_crossed}` (÷6 mid-step on bands 0–4, three placements each) and `modes_as_built_*`, Icarus and Verilator; before the fix 7/15, 7/15, 2/15 and 15/15 of the mid-step starts ended in cal_fail; the unreachable cases still end in cal_fail | built |
| CL-3 bandwidth over the lock range inside a band spans more than 2 : 1 | spice/cp.sp: UP stacks 12 × 960 fins (same gate area) and slvt switches: ss UP current 201.3 / 197.6 / 191.7 µA at 0.25 / 0.40 / 0.45 V (was 183.0 / 155.0 / 136.8), flat within 1.8 % to 0.40 V, −4.8 % at 0.45 V; `model` prints bw_mhz and pm_deg for each mode at its lock point and both ends of the kept band's lock range (model.loop.lock_range: the vctrl at which the search would switch to a neighbour, the ring's table scaled by one factor), all judged; the trim table's band 4 lowered to code 1 (ff ÷6's low end read 19.95 MHz at code 2). The "kept band" is every band the search may keep (model.loop.kept_bands: the search band and any band within one long-window count of it, DR-2, the closed-loop case's rule): the charge slope is measured at each one's code and its points judged; tt ÷6 band 4 (code 1) fc 16.38 / 14.66 / 14.76 MHz, 65.0 / 66.1 / 66.1° and ÷7 band 6 (code 4) 15.79 / 13.98 / 14.07 MHz, 65.4 / 66.6 / 66.5° at the low end / lock point / high end (`signoff sim signoff/petring.toml model --corner tt`, commit 4a07b5a); ff ÷8 band 7 (code 5) 17.36 / 15.37 / 15.46 MHz, 65.5 / 66.0 / 65.9° (the same at ff); ss keeps the search bands only. The pump bias that follows the ring's control current is not built: not needed for the rows | built |
| CL-4 random jitter measured in the quietest mode only | benches/noise.py runs the mode-dependent sources at each mode's lock point, model/noise.py shapes each by its mode's loop; `model` prints each mode's figure and shares and judges the worst. Also at the lock point of every other band the search may keep (`model.loop.kept_bands`, DR-2), through the loop there, its lines naming the band: `signoff sim signoff/petring.toml model --corner tt --out build/rjk_tt` (design run, commit 9d126e5): ÷6 band 5 3.5955, ÷7 band 7 3.3503, ÷8 band 9 3.0889 ps (as in e11e7dd's sign-off run), ÷6 band 4 (kept within a count) 3.7612 ps, the worst and judged (ring 3.421, V-to-I and DAC 1.534 ps), ÷7 band 6 3.4230 ps; ff's ÷8 band 7 not run here (the row binds at tt) | built |
| CL-5 a CONTROL or BAND override write moves the band pins while locked | the overrides are copied at the sequencer's preset step only (take_ovr); cocotb `cl5_overrides_locked` writes BAND, ICP, CONTROL band_ovr and icp_ovr and CONTROL while locked: no analog pin moves and lock holds until a start, which takes them (Icarus and Verilator; before the fix band 9 → 8 and lock fell) | built |
| CL-6 the static phase error is set by the pump's switching transient | the full-swing, balanced drive of CL-1; the zero-charge offset moves by 0.09 ps or less when the pump's wires double (was +0.74 → −1.87 ps); `loop` at ss: spe_ps 2.954 ps drawn, 3.057 ps with `--at wire_pump=2 --at wire_ring=2` (was 2.53 → 4.99; `signoff sim` design runs on ac399a5). `docs/wire-report.md` is from 1d509bc and is not re-made in this issue | built |
| CL-7 the locked run's start check judges against zero | benches/wholeloop.py judges the error's distance from its settled value and the sign of the first correction (`start_misses`); the run lasts LOOP_CYCLES (tt 100, ss 100, ff 60), chosen on longer recorded runs (160 / 160 / 100 cycles, fitted settled error; ff cut to 60 for CI's time: 1.0197 ps, 17.0 min, `signoff sim ... loop --corner ff` design run on cc727ef's tree), spe_ps over the last 10 cycles, spe_drift_ps over cycles 21–30 against 31–40 and over the two last windows; the lock plot marks them. The specification's overview speaks of about 40 cycles; its loop section asks that the run last until the error has settled, which the longer run serves. Open: a slow tail remains at tt and ss; it is the loop's own pole-zero doublet (R C1 = 84 ns, 42 cycles; vctrl falls with tau 35–37 cycles in the loop bench runs of 8375da1's clean-clone sign-off run; the earlier fits of 125–135 cycles were skewed by the undershoot), and the model on each run's measured parameters puts the mean of cycles 91–100 0.15 / 0.28 ps short of the settled error at tt / ss, over the 0.1 ps the run length was chosen for. That 0.1 ps was the project's own aim; the architecture's static-phase-error budget gives the residual start-up tail 1 ps (DR-5), and 0.15 / 0.28 ps lie within it (static_phase_error at ss 2.789 ps, so at most about 3.07 ps settled, of 10); the project row `loop_start_settled` holds the last two windows' drift to 0.5 ps besides | built; the run's length meets the budget's 1 ps tail line (analysis on 8375da1's runs, above) |
| CL-8 the ring's supply row is not shown out of reach | the fourth design (I·R drop with drain-matched tail mirrors, band plan re-fitted, level shifter re-centred), tried once the whole specification is built; the pending row says so | not tried yet (pending `petring:spec:ring_supply_sens`) |
| CL-9 the band DAC's step glitch is 44 %, not 0.24 % | spice/v2i.sp: each bit's switch gate driven by a three-stage static chain scaled with the bit (2 : 3 : 4 : 8 units, the last pull-down 4× its pull-up: matched delays, the on-edge ahead); `python3 benches/v2i_char.py --what step` at a 2 ps step prints the dip and rise at the pin and in the ring's input diode, the charge and the delay for 7 ↔ 8, 0 ↔ 8 and 0 ↔ 15 at tt, ss and ff at −40/125 °C: 7 → 8 at tt 44.6 % / −30.3 fC before, 12.8 % dip and 20.3 % rise for 14 ps / −0.2 fC after; 7 ↔ 8 within 3.5 fC everywhere; the notes corrected. Open: a step that only turns bits on (0 → 15) now spikes up to 41 % at the pin for a few ps (7.8 fC at most) through the switches' gate-drain capacitance; harmless while the band moves with the pump open | built |
| Minor: the seeded pump run never made at −40/125 °C | the project's row `pump_mismatch_seeds_temps` (pump_seeds at −40 and 125 °C at every corner, max 2 %): worst 1.371 % at ff −40 °C (design runs on ac399a5) | built |
| Minor: the step metric cannot vouch for a 2 % gain error | the project's row `small_step_error` (the `loop` bench's 10 ps start against the model on the parameters the same bench measured, each trace from its own mean over cycles 31–40, ≤ 10 % of the start) | built |
| Minor: the model bench's band, phase error and FC-8 run were recorded, not judged | the closed-loop case judges the band kept (the model's search band, or one within a count of it) and the phase error before lock (within the near window) and 200 ns after (≤ 10 ps); FC-8: a mode that does not lock from vctrl at vdd fails the `model` bench | built |
| Minor: `measure.py` lets a missing reference edge shift the cycle numbers | measure.pair_edges raises on a reference gap over 1.5 periods and on a feedback edge without its reference edge; the whole-loop benches require every edge given to the deck; tests/test_measure.py | built |
| Minor: fb reaches 1.12 GHz at ff band 15 at vdd | the counter's comment corrected (a long window counts 153 edges, under 255); the architecture's "≤ 0.75 GHz" is the shared document's; the flow's SDC constrains fb as its own clock | comment built; SDC with the flow issue |
| Minor: the flow's SDC needs clk_cal as a generated clock and fb as its own asynchronous clock | the flow issue | not built yet |
| Minor: the ring's figure of merit, about −141 dBc/Hz | room for the jitter goal; no row asks for it | noted |


## Review of the finished specification (FS-1 to FS-10) and the plan's additions (PR-1 to PR-5)

Held on bda65c2 (petring design review, "Review of the finished specification"). The CI issue takes
FS-10; the lock-detection issue takes FS-1, FS-2, FS-5, FS-6, PR-4 and PR-5; the margins issue FS-3,
FS-4, FS-7, FS-8 and the style finding; the supply-rejection work after it FS-9 and PR-1 to PR-3.

| finding | what covers it | state |
|---|---|---|
| FS-1 a restart in one clk_cal cycle keeps the wrong band | the lock-detection issue | not built yet |
| FS-2 the near window and the lock detector open a locked loop | the lock-detection issue (pending fc7_near_crossed_r holds the window's open part) | not built yet |
| FS-3 the mode-switch view's shortest period is not the transistor ring's | the margins issue | not built yet |
| FS-4 the random-jitter margin rests on default flicker coefficients | the margins issue | not built yet |
| FS-5 the flow bench passes hold with clk_cal untimed, fb not at its fastest | the lock-detection issue | not built yet |
| FS-6 the reset test never reads a register | the lock-detection issue | not built yet |
| FS-7 the duty row is measured at one frequency | the margins issue | not built yet |
| FS-8 hand-written figures in the datasheet are stale | the margins issue | not built yet |
| FS-9 the level shifter's delay follows vdd | the supply-rejection work | not built yet |
| FS-10 CI's verdict depends on the machine's load | every run's fail-safe is its own CPU time, never the wall clock: benches/spice.py `run` and `run_tool` set RLIMIT_CPU before ngspice or a tool starts, and each bench's `CPU_S` is at least five times its longest idle run (the whole-loop decks 6,000 s against the locked run's 1,145 s); signoff's `minutes` at least three times each bench's idle run at its slowest corner (signoff/petring.toml); `make lock` prints its progress; tests/test_guard.py (a deck past its CPU limit fails with the simulated time it reached; the same deck niced beside a busy loop on one core runs past its limit in wall time and passes with the same figures; no `timeout=` or `TIMEOUT` in benches, tests or model). Run: `.ci/run` on a clean clone idle and beside eight busy loops (README, run time) | built |
| PR-1 no reference for a regulated rail survives the R spread | the supply-rejection work | not built yet |
| PR-2 the 50 MHz budget does not close with a swing that is a share of the rail | the supply-rejection work | not built yet |
| PR-3 20 dB at 50 MHz with 60 mV of dropout needs nanofarads | the supply-rejection work | not built yet |
| PR-4 two good count windows cannot keep lock low 300 ppm off; the time-out never ends | the lock-detection issue | not built yet |
| PR-5 aborting the detector's window in the restart's cycle is what the RTL does | the lock-detection issue | not built yet |
| Later (issue 25): a calibration suits only its own temperature and supply; the datasheet did not say | datasheet, "Start-up" and the serializer's item 4: codes held until the next start; CONTROL.start after a large change or on `cal_fail` | built |

## The fractional mode's first plan (QR-1 to QR-5)

Held on a first plan for the specification's later work (petring design review, "The fractional
mode's first plan, reviewed"); the plan is to be redrawn on them before that work is filed. None
is built: the fractional mode is not part of this specification's rows.

| finding | what covers it | state |
|---|---|---|
| QR-1 a MASH 1-1 through this loop misses the 4 ps row several times over | the fractional mode's redrawn plan | waits for the plan |
| QR-2 the bleed the plan needs gives a −19 to −26 dBc reference spur | the fractional mode's redrawn plan | waits for the plan |
| QR-3 lock windows over whole modulator periods take milliseconds | the fractional mode's redrawn plan | waits for the plan |
| QR-4 a down-spread on k alone wraps k just above an integer N | the fractional mode's redrawn plan | waits for the plan |
| QR-5 the fb-domain modulator cannot be timed at ÷4's fb | the fractional mode's redrawn plan | waits for the plan |

