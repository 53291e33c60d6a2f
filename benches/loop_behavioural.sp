petring behavioural loop: ideal PFD, pump, oscillator and divider around the real loop filter
* Runs the real loop filter of spice/lf.sp (R 2.1 kOhm, C1 40 pF, C2 0.4 pF since the filter was
* re-tuned for the ring's own response; the plan had 2.4 kOhm, 25 pF, 1 pF) with Icp 200 uA,
* Kvco 1.4 GHz/V, N 8, fref 500 MHz. The oscillator starts 200 MHz (5 %) below
* 4.0 GHz at vctrl = 0.35 V, so the loop must pull in and settle. Run: make beh (from build/beh).
* Prints the settled vctrl, the static phase error (fb edge minus ref edge) after 1.1 us and the
* vctrl excursion; writes the vctrl waveform for the lock plot.

.param vdd=0.7 res_scale=1 cap_scale=1 wire_local=0.15f
.param fref=500e6 ndiv=8 icp=200u kvco=1.4e9 fstart=3.8e9 v0=0.35
.include ../../spice/lf.sp

xlf vctrl 0 lf

* reference: 500 MHz, 10 ps edges
vref ref 0 pulse(0 1 0.5n 10p 10p 0.99n 2n)

* oscillator as the divided phase deviation: d(phid)/dt = (f(vctrl) - ndiv*fref) / ndiv, in cycles of fb
cphid phid 0 1
bphid 0 phid i = (fstart + kvco*(v(vctrl)-v0) - ndiv*fref)/ndiv
* fb rises when fref*t + phid crosses an integer (aligned with ref at phid = 0)
bfb fb 0 v = 0.5*(1+tanh(40*sin(2*pi*(fref*(time-0.5n) + v(phid)) + 0.3)))

* tri-state PFD: two reset flip-flops, the reset delayed 30 ps (coincident pulse, no dead zone)
aref [ref fb] [dref dfb] adc1
.model adc1 adc_bridge(in_low=0.45 in_high=0.55 rise_delay=1e-13 fall_delay=1e-13)
aup one dref nset rstd dup dupb dff1
adn one dfb nset rstd ddn ddnb dff1
.model dff1 d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
aand [dup ddn] rst and1
.model and1 d_and(rise_delay=30e-12 fall_delay=1e-12)
adel rst rstd buf1
.model buf1 d_buffer(rise_delay=1e-12 fall_delay=1e-12)
aone one pull1
.model pull1 d_pullup
anset nset pull0
.model pull0 d_pulldown
aout [dup ddn] [up dn] dac1
.model dac1 dac_bridge(out_low=0 out_high=1 t_rise=5e-12 t_fall=5e-12)

* pump: ideal matched currents
bcp 0 vctrl i = icp*(v(up) - v(dn))

.ic v(vctrl)=0.35 v(xlf.nz)=0.35 v(phid)=0
.options method=trap reltol=1e-4
.control
tran 2p 1.2u 0 2p uic
meas tran vctrl_end avg v(vctrl) from=1.0u to=1.2u
meas tran vctrl_max max v(vctrl) from=0 to=1.2u
meas tran t_ref when v(ref)=0.5 rise=1 td=1.19u
meas tran t_fb when v(fb)=0.5 rise=1 td=1.19u
let spe_ps = (t_fb - t_ref)*1e12
print vctrl_end vctrl_max spe_ps
wrdata beh_vctrl.txt v(vctrl)
.endc
.end
