differential pair input offset at matched drain voltages and 10 uA per um of gate width per side

.param density=10u

* each load drops this at its side's current. at 0.3 V, as on sky130, the pmos pairs kept only 0.14 V
* beyond their saturation voltage at ss and 125 C, against 0.24 V here.
.param drop=0.2

* skew makes every load a (1 + skew) times load b, for tests
.param skew=0

Vdd vdd 0 {vdd}

* the kit's models take mismatch from a library section and have no switch parameter, so this bare nmos
* tells a mismatch sample by its threshold shift, which is exactly zero in a nominal run
Xprobe 0 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1

* one differential input for every pair, swept
Vinput input 0 0
Vcm_n cm_n 0 0.8

* the pmos gates sit at ground because the 1 um pmos pairs need 0.92 V of source-gate voltage at ss and 125 C,
* where the supply is 1.14 V. at 0.2 V the tail of p4 comes within 20 mV of vdd there.
Vcm_p cm_p 0 0

* nmos, widths per side 2.4, 12, 16, 64 and 40 um
Xn1 da_n1 db_n1 ga_n1 gb_n1 tail_n1 0 diff_pair_n_w0p3_l0p13_f8_rows2_d1_m2
Itail_n1 tail_n1 sink_n1 {2*2.4*density}
Vsense_n1 sink_n1 0 0
Rload_n1a vdd da_n1 {drop*(1+skew)/(2.4*density)}
Rload_n1b vdd db_n1 {drop/(2.4*density)}
Ega_n1 ga_n1 cm_n input 0 0.5
Egb_n1 gb_n1 cm_n input 0 -0.5

Xn2 da_n2 db_n2 ga_n2 gb_n2 tail_n2 0 diff_pair_n_w1_l0p5_f12_rows2_d2_m3
Itail_n2 tail_n2 sink_n2 {2*12*density}
Vsense_n2 sink_n2 0 0
Rload_n2a vdd da_n2 {drop*(1+skew)/(12*density)}
Rload_n2b vdd db_n2 {drop/(12*density)}
Ega_n2 ga_n2 cm_n input 0 0.5
Egb_n2 gb_n2 cm_n input 0 -0.5

Xn3 da_n3 db_n3 ga_n3 gb_n3 tail_n3 0 diff_pair_n_w2_l0p5_f8_rows1_d2_m3
Itail_n3 tail_n3 sink_n3 {2*16*density}
Vsense_n3 sink_n3 0 0
Rload_n3a vdd da_n3 {drop*(1+skew)/(16*density)}
Rload_n3b vdd db_n3 {drop/(16*density)}
Ega_n3 ga_n3 cm_n input 0 0.5
Egb_n3 gb_n3 cm_n input 0 -0.5

Xn4 da_n4 db_n4 ga_n4 gb_n4 tail_n4 0 diff_pair_n_w4_l1_f16_rows2_d2_m4
Itail_n4 tail_n4 sink_n4 {2*64*density}
Vsense_n4 sink_n4 0 0
Rload_n4a vdd da_n4 {drop*(1+skew)/(64*density)}
Rload_n4b vdd db_n4 {drop/(64*density)}
Ega_n4 ga_n4 cm_n input 0 0.5
Egb_n4 gb_n4 cm_n input 0 -0.5

Xn5 da_n5 db_n5 ga_n5 gb_n5 tail_n5 0 diff_pair_n_w10_l1_f4_rows1_d1_m3
Itail_n5 tail_n5 sink_n5 {2*40*density}
Vsense_n5 sink_n5 0 0
Rload_n5a vdd da_n5 {drop*(1+skew)/(40*density)}
Rload_n5b vdd db_n5 {drop/(40*density)}
Ega_n5 ga_n5 cm_n input 0 0.5
Egb_n5 gb_n5 cm_n input 0 -0.5

* pmos, widths per side 2.4, 4, 16, 64 and 9.52 um
Xp1 da_p1 db_p1 ga_p1 gb_p1 tail_p1 vdd diff_pair_p_w0p3_l0p13_f8_rows2_d1_m2
Vsense_p1 vdd feed_p1 0
Itail_p1 feed_p1 tail_p1 {2*2.4*density}
Rload_p1a da_p1 0 {drop*(1+skew)/(2.4*density)}
Rload_p1b db_p1 0 {drop/(2.4*density)}
Ega_p1 ga_p1 cm_p input 0 0.5
Egb_p1 gb_p1 cm_p input 0 -0.5

Xp2 da_p2 db_p2 ga_p2 gb_p2 tail_p2 vdd diff_pair_p_w1_l0p3_f4_rows2_d1_m3
Vsense_p2 vdd feed_p2 0
Itail_p2 feed_p2 tail_p2 {2*4*density}
Rload_p2a da_p2 0 {drop*(1+skew)/(4*density)}
Rload_p2b db_p2 0 {drop/(4*density)}
Ega_p2 ga_p2 cm_p input 0 0.5
Egb_p2 gb_p2 cm_p input 0 -0.5

Xp3 da_p3 db_p3 ga_p3 gb_p3 tail_p3 vdd diff_pair_p_w2_l0p5_f8_rows1_d2_m2
Vsense_p3 vdd feed_p3 0
Itail_p3 feed_p3 tail_p3 {2*16*density}
Rload_p3a da_p3 0 {drop*(1+skew)/(16*density)}
Rload_p3b db_p3 0 {drop/(16*density)}
Ega_p3 ga_p3 cm_p input 0 0.5
Egb_p3 gb_p3 cm_p input 0 -0.5

Xp4 da_p4 db_p4 ga_p4 gb_p4 tail_p4 vdd diff_pair_p_w4_l1_f16_rows2_d2_m4
Vsense_p4 vdd feed_p4 0
Itail_p4 feed_p4 tail_p4 {2*64*density}
Rload_p4a da_p4 0 {drop*(1+skew)/(64*density)}
Rload_p4b db_p4 0 {drop/(64*density)}
Ega_p4 ga_p4 cm_p input 0 0.5
Egb_p4 gb_p4 cm_p input 0 -0.5

Xp5 da_p5 db_p5 ga_p5 gb_p5 tail_p5 vdd diff_pair_p_w2p38_l0p5_f4_rows1_d1_m3
Vsense_p5 vdd feed_p5 0
Itail_p5 feed_p5 tail_p5 {2*9.52*density}
Rload_p5a da_p5 0 {drop*(1+skew)/(9.52*density)}
Rload_p5b db_p5 0 {drop/(9.52*density)}
Ega_p5 ga_p5 cm_p input 0 0.5
Egb_p5 gb_p5 cm_p input 0 -0.5

.control
* with a 5 % load skew the crossing between 5 mV steps lies within 3e-3 mV of the one between 1 mV steps
dc Vinput -0.2 0.2 5m
let mismatch = abs(@n.xprobe.nsg13_lv_nmos[delvto]) gt 0

* differential input where the drains match, in mV, and the bias there
meas dc input_n1 when v(da_n1)=v(db_n1)
meas dc input_n2 when v(da_n2)=v(db_n2)
meas dc input_n3 when v(da_n3)=v(db_n3)
meas dc input_n4 when v(da_n4)=v(db_n4)
meas dc input_n5 when v(da_n5)=v(db_n5)
meas dc input_p1 when v(da_p1)=v(db_p1)
meas dc input_p2 when v(da_p2)=v(db_p2)
meas dc input_p3 when v(da_p3)=v(db_p3)
meas dc input_p4 when v(da_p4)=v(db_p4)
meas dc input_p5 when v(da_p5)=v(db_p5)

let offset_n1 = 1000 * input_n1
let offset_n2 = 1000 * input_n2
let offset_n3 = 1000 * input_n3
let offset_n4 = 1000 * input_n4
let offset_n5 = 1000 * input_n5
let offset_p1 = 1000 * input_p1
let offset_p2 = 1000 * input_p2
let offset_p3 = 1000 * input_p3
let offset_p4 = 1000 * input_p4
let offset_p5 = 1000 * input_p5
print offset_n1 offset_n2 offset_n3 offset_n4 offset_n5 offset_p1 offset_p2 offset_p3 offset_p4 offset_p5

meas dc itail_n1 find i(vsense_n1) when v(da_n1)=v(db_n1)
meas dc itail_n2 find i(vsense_n2) when v(da_n2)=v(db_n2)
meas dc itail_n3 find i(vsense_n3) when v(da_n3)=v(db_n3)
meas dc itail_n4 find i(vsense_n4) when v(da_n4)=v(db_n4)
meas dc itail_n5 find i(vsense_n5) when v(da_n5)=v(db_n5)
meas dc itail_p1 find i(vsense_p1) when v(da_p1)=v(db_p1)
meas dc itail_p2 find i(vsense_p2) when v(da_p2)=v(db_p2)
meas dc itail_p3 find i(vsense_p3) when v(da_p3)=v(db_p3)
meas dc itail_p4 find i(vsense_p4) when v(da_p4)=v(db_p4)
meas dc itail_p5 find i(vsense_p5) when v(da_p5)=v(db_p5)
let tail_ua_n1 = 1e6 * itail_n1
let tail_ua_n2 = 1e6 * itail_n2
let tail_ua_n3 = 1e6 * itail_n3
let tail_ua_n4 = 1e6 * itail_n4
let tail_ua_n5 = 1e6 * itail_n5
let tail_ua_p1 = 1e6 * itail_p1
let tail_ua_p2 = 1e6 * itail_p2
let tail_ua_p3 = 1e6 * itail_p3
let tail_ua_p4 = 1e6 * itail_p4
let tail_ua_p5 = 1e6 * itail_p5
print tail_ua_n1 tail_ua_n2 tail_ua_n3 tail_ua_n4 tail_ua_n5 tail_ua_p1 tail_ua_p2 tail_ua_p3 tail_ua_p4 tail_ua_p5

meas dc vtail_n1 find v(tail_n1) when v(da_n1)=v(db_n1)
meas dc vtail_n2 find v(tail_n2) when v(da_n2)=v(db_n2)
meas dc vtail_n3 find v(tail_n3) when v(da_n3)=v(db_n3)
meas dc vtail_n4 find v(tail_n4) when v(da_n4)=v(db_n4)
meas dc vtail_n5 find v(tail_n5) when v(da_n5)=v(db_n5)
meas dc vtail_p1 find v(tail_p1) when v(da_p1)=v(db_p1)
meas dc vtail_p2 find v(tail_p2) when v(da_p2)=v(db_p2)
meas dc vtail_p3 find v(tail_p3) when v(da_p3)=v(db_p3)
meas dc vtail_p4 find v(tail_p4) when v(da_p4)=v(db_p4)
meas dc vtail_p5 find v(tail_p5) when v(da_p5)=v(db_p5)

meas dc vda_n1 find v(da_n1) when v(da_n1)=v(db_n1)
meas dc vda_n2 find v(da_n2) when v(da_n2)=v(db_n2)
meas dc vda_n3 find v(da_n3) when v(da_n3)=v(db_n3)
meas dc vda_n4 find v(da_n4) when v(da_n4)=v(db_n4)
meas dc vda_n5 find v(da_n5) when v(da_n5)=v(db_n5)
meas dc vda_p1 find v(da_p1) when v(da_p1)=v(db_p1)
meas dc vda_p2 find v(da_p2) when v(da_p2)=v(db_p2)
meas dc vda_p3 find v(da_p3) when v(da_p3)=v(db_p3)
meas dc vda_p4 find v(da_p4) when v(da_p4)=v(db_p4)
meas dc vda_p5 find v(da_p5) when v(da_p5)=v(db_p5)

meas dc vdb_n1 find v(db_n1) when v(da_n1)=v(db_n1)
meas dc vdb_n2 find v(db_n2) when v(da_n2)=v(db_n2)
meas dc vdb_n3 find v(db_n3) when v(da_n3)=v(db_n3)
meas dc vdb_n4 find v(db_n4) when v(da_n4)=v(db_n4)
meas dc vdb_n5 find v(db_n5) when v(da_n5)=v(db_n5)
meas dc vdb_p1 find v(db_p1) when v(da_p1)=v(db_p1)
meas dc vdb_p2 find v(db_p2) when v(da_p2)=v(db_p2)
meas dc vdb_p3 find v(db_p3) when v(da_p3)=v(db_p3)
meas dc vdb_p4 find v(db_p4) when v(da_p4)=v(db_p4)
meas dc vdb_p5 find v(db_p5) when v(da_p5)=v(db_p5)

* a mismatch sample prints the judged offset once, for the nmos pair of the smallest gate area per side
* (p1 has the same area), because a sigma row takes one value a sample. the other pairs' spread is in
* their own offset_ figures.
if mismatch > 0.5
  let offset_mv = offset_n1
  print offset_mv
else
  foreach cell n1 n2 n3 n4 n5 p1 p2 p3 p4 p5
    let offset_mv = offset_{$cell}
    print offset_mv
  end
end
.endc

.end
