SG2 NAND2 edge order

* Set input slew and ramp
.param slew = 50p
.param ramp = {slew / 0.6}

* Feed the cells
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0

* Drive both members of the A pair from one source, with one rising and one falling edge
Vin a vgnd PULSE(0 {vdd} 200p {ramp} {ramp} 1n 4n)

* Chain two load cells
Xdut a a vpwr vpwr vgnd vgnd vpwr vpwr yf yr sg2_nand2_1
Xload yf yr vpwr vpwr vgnd vgnd vpwr vpwr load_f load_r sg2_nand2_1
Xtail load_f load_r vpwr vpwr vgnd vgnd vpwr vpwr tail_f tail_r sg2_nand2_1

.control
* Hold the time step at 1 ps so that every edge is resolved
tran 1p 2.5n 0 1p

* Measure output crossings
let half = v(vpwr)[0] / 2
meas tran yf_fall_s when v(yf)=$&half fall=1
meas tran yr_fall_s when v(yr)=$&half fall=1
meas tran yf_rise_s when v(yf)=$&half rise=1
meas tran yr_rise_s when v(yr)=$&half rise=1

* Print the leads in ps
let fall_lead_ps = (yr_fall_s - yf_fall_s) * 1e12
let rise_lead_ps = (yf_rise_s - yr_rise_s) * 1e12
print fall_lead_ps
print rise_lead_ps

* Measure member slews
let low = v(vpwr)[0] * 0.2
let high = v(vpwr)[0] * 0.8
meas tran yf_fall_80_s when v(yf)=$&high fall=1
meas tran yf_fall_20_s when v(yf)=$&low fall=1
meas tran yr_fall_80_s when v(yr)=$&high fall=1
meas tran yr_fall_20_s when v(yr)=$&low fall=1
meas tran yf_rise_20_s when v(yf)=$&low rise=1
meas tran yf_rise_80_s when v(yf)=$&high rise=1
meas tran yr_rise_20_s when v(yr)=$&low rise=1
meas tran yr_rise_80_s when v(yr)=$&high rise=1

* Measure load cell crossings
meas tran load_f_rise_s when v(load_f)=$&half rise=1
meas tran load_r_rise_s when v(load_r)=$&half rise=1
meas tran load_f_fall_s when v(load_f)=$&half fall=1
meas tran load_r_fall_s when v(load_r)=$&half fall=1
.endc

.end
