residue amplifier settling of the beta 0.5 loop to a 1 V differential output step, both edges
.include $ROOT/designs/ota_sky130.param

Vdd vdd 0 {vdd}
Ib vdd ib {ibias}
Vcm vcm 0 {vdd/2}
Vcmin cmin 0 {vcm_in}

X1 vdd 0 inp inn outp outn ib vcm cm cm ota
CLp outp 0 1p
CLn outn 0 1p

* cs bottom plates at -0.5 V differential, stepped to +0.5 V at 5 ns and back at 65 ns, each edge given
* 60 ns to settle against the limit of 40 ns
Vstep step 0 pulse(-0.5 0.5 5n 0.2n 0.2n 59.8n 1)
Eplate_p plate_p cmin step 0 0.5
Eplate_n plate_n cmin step 0 -0.5
Cs_p inp plate_p 0.5p
Cs_n inn plate_n 0.5p
Cf_p inp outn 0.5p
Cf_n inn outp 0.5p

* the operating point holds the differential output at the first level of the plates. the 1 GH inductors
* keep their current through the run, and the summing nodes keep their charge.
Egap gap 0 step od 1
Eod od 0 outp outn 1
Edrive_p drive_p cmin gap 0 0.5
Edrive_n drive_n cmin gap 0 -0.5
Lsum_p drive_p inp 1e9
Lsum_n drive_n inn 1e9

.control
tran 10p 125n 0 200p
let vod = v(outp) - v(outn)
meas tran before find vod at=4.9n
meas tran high find vod at=64.9n
meas tran low find vod at=125n
let step_v = high - before

* within 0.5 % of the step of each edge
let residual_rise = abs(vod - high)/abs(high - before)
let residual_fall = abs(vod - low)/abs(high - low)
meas tran settled_rise when residual_rise=0.005 cross=last from=5n to=64.9n
meas tran settled_fall when residual_fall=0.005 cross=last from=65n to=125n
let rise_ns = 1e9*(settled_rise - 5n)
let fall_ns = 1e9*(settled_fall - 65n)
let settle_ns = (rise_ns + fall_ns + abs(rise_ns - fall_ns))/2
meas tran idd find i(vdd) at=125n
let idd_ma = -1000*idd

* slew rate of the rising edge between 20 % and 80 % of its step, for the settling estimate
let level20 = before + 0.2*step_v
let level80 = before + 0.8*step_v
meas tran time20 when vod=level20 rise=1 from=5n
meas tran time80 when vod=level80 rise=1 from=5n
let slew_v_us = 0.6*step_v/(time80 - time20)/1e6
print settle_ns step_v idd_ma slew_v_us
wrdata step.txt vod
.endc

.end
