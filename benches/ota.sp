ota open loop, unity-gain step and input noise, 1.5 pF load

.param vcm=0.3 vshift=0.3
.param ibias=2u

vdd vdd 0 {vdd}
vss vss 0 0
iref ibias vss {ibias}
vinp inp 0 dc {vcm} ac 1 pulse({vcm-0.1} {vcm+0.1} 20n 1n 1n 300n 600n)
* HOLD is tied low, so that the second stage runs
xdut inp inn out ibias vss vdd vss ota
cload out 0 1.5p

* The loop is closed through vshift so that the inputs sit near vcm while OUT sits
* near the filter's 0.6 V. rfb and cfb open the loop above a fraction of a hertz
* for .ac and .noise, and are shorted by alter for the step.
vshift out fb {vshift}
rfb fb inn 1g
cfb inn 0 1

.control
set num_threads=1

* supply current
op
let idd_ua = -i(vdd)*1e6
print idd_ua

* open-loop gain and phase
ac dec 40 1 1g
let gain_db = vdb(out)
let phase_deg = cph(out)*180/pi
meas ac dc_gain_db find gain_db at=10
meas ac ugbw when gain_db=0 fall=1
meas ac phase_at_ugbw find phase_deg when gain_db=0 fall=1
let ugbw_mhz = ugbw/1e6
let ol_pm_deg = 180 + phase_at_ugbw
print ugbw_mhz ol_pm_deg

* The in-band total less the white floor taken at 500 kHz leaves the 1/f part.
noise v(out) vinp dec 20 10 22.05k
noise v(out) vinp lin 1 500k 500k
let noise_uvrms = noise2.inoise_total*1e6
let flicker_uvrms = sqrt(noise_uvrms^2 - 1e12*noise3.inoise_spectrum^2*(22.05k - 10))
print noise_uvrms flicker_uvrms

* unity-gain step, 0.2 V up and down
alter rfb = 1m
alter cfb = 1e-18
tran 0.2n 620n
meas tran out_low find v(out) at=18n
meas tran out_high find v(out) at=310n
let v20 = out_low + 0.2*(out_high - out_low)
let v80 = out_low + 0.8*(out_high - out_low)
meas tran rise20 when v(out)=v20 rise=1 from=20n
meas tran rise80 when v(out)=v80 rise=1 from=20n
meas tran fall80 when v(out)=v80 fall=1 from=320n
meas tran fall20 when v(out)=v20 fall=1 from=320n
let slew_rise = 0.6*(out_high - out_low)/(rise80 - rise20)/1e6
let slew_fall = 0.6*(out_high - out_low)/(fall20 - fall80)/1e6
let slew_v_per_us = (slew_rise + slew_fall - abs(slew_rise - slew_fall))/2
print slew_rise slew_fall slew_v_per_us
.endc
