mirror ratio at matched drain voltage and 10 uA per um of reference width

.param density=10u

* step raises every output's drain-source voltage above the reference's, for tests
.param step=0

Vdd vdd 0 {vdd}

* the kit's models take mismatch from a library section and have no switch parameter, so this bare nmos
* tells a mismatch sample by its threshold shift, which is exactly zero in a nominal run
Xprobe 0 0 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1

* nmos, reference widths 4, 4, 8 and 16 um
Vsense_n1 vdd feed_n1 0
Iref_n1 feed_n1 ref_n1 {4*density}
Xn1 ref_n1 out_n1 0 0 current_mirror_n_w1_l1_f2_r1_d1_m2
Ehold_n1 hold_n1 0 ref_n1 0 1
Vout_n1 out_n1 hold_n1 {step}

Vsense_n2 vdd feed_n2 0
Iref_n2 feed_n2 ref_n2 {4*density}
Xn2 ref_n2 out_n2 0 0 current_mirror_n_w1_l1_f2_r2_d2_m3
Ehold_n2 hold_n2 0 ref_n2 0 1
Vout_n2 out_n2 hold_n2 {step}

Vsense_n4 vdd feed_n4 0
Iref_n4 feed_n4 ref_n4 {8*density}
Xn4 ref_n4 out_n4 0 0 current_mirror_n_w2_l0p5_f2_r4_d2_m4
Ehold_n4 hold_n4 0 ref_n4 0 1
Vout_n4 out_n4 hold_n4 {step}

Vsense_n1b vdd feed_n1b 0
Iref_n1b feed_n1b ref_n1b {16*density}
Xn1b ref_n1b out_n1b 0 0 current_mirror_n_w2_l1_f4_r1_d2_m4_rw2p2
Ehold_n1b hold_n1b 0 ref_n1b 0 1
Vout_n1b out_n1b hold_n1b {step}

* pmos, reference widths 4, 4, 8 and 4 um
Iref_p1 ref_p1 sink_p1 {4*density}
Vsense_p1 sink_p1 0 0
Xp1 ref_p1 out_p1 vdd vdd current_mirror_p_w1_l1_f2_r1_d1_m2
Ehold_p1 hold_p1 0 ref_p1 0 1
Vout_p1 hold_p1 out_p1 {step}

Iref_p2 ref_p2 sink_p2 {4*density}
Vsense_p2 sink_p2 0 0
Xp2 ref_p2 out_p2 vdd vdd current_mirror_p_w1_l1_f2_r2_d2_m3
Ehold_p2 hold_p2 0 ref_p2 0 1
Vout_p2 hold_p2 out_p2 {step}

Iref_p4 ref_p4 sink_p4 {8*density}
Vsense_p4 sink_p4 0 0
Xp4 ref_p4 out_p4 vdd vdd current_mirror_p_w2_l0p5_f2_r4_d2_m4
Ehold_p4 hold_p4 0 ref_p4 0 1
Vout_p4 hold_p4 out_p4 {step}

Iref_p2b ref_p2b sink_p2b {4*density}
Vsense_p2b sink_p2b 0 0
Xp2b ref_p2b out_p2b vdd vdd current_mirror_p_w1_l0p5_f2_r2_d1_m3_rw0p345
Ehold_p2b hold_p2b 0 ref_p2b 0 1
Vout_p2b hold_p2b out_p2b {step}

.control
op
let mismatch = abs(@n.xprobe.nsg13_lv_nmos[delvto]) gt 0

* output current over ratio times reference, in percent
let error_n1 = 100 * (-i(vout_n1) / (1 * i(vsense_n1)) - 1)
let error_n2 = 100 * (-i(vout_n2) / (2 * i(vsense_n2)) - 1)
let error_n4 = 100 * (-i(vout_n4) / (4 * i(vsense_n4)) - 1)
let error_p1 = 100 * (-i(vout_p1) / (1 * i(vsense_p1)) - 1)
let error_p2 = 100 * (-i(vout_p2) / (2 * i(vsense_p2)) - 1)
let error_p4 = 100 * (-i(vout_p4) / (4 * i(vsense_p4)) - 1)
let error_n1b = 100 * (-i(vout_n1b) / (1 * i(vsense_n1b)) - 1)
let error_p2b = 100 * (-i(vout_p2b) / (2 * i(vsense_p2b)) - 1)
print error_n1 error_n2 error_n4 error_p1 error_p2 error_p4 error_n1b error_p2b

let vref_n1 = v(ref_n1)
let vref_n2 = v(ref_n2)
let vref_n4 = v(ref_n4)
let vref_p1 = v(ref_p1)
let vref_p2 = v(ref_p2)
let vref_p4 = v(ref_p4)
let vref_n1b = v(ref_n1b)
let vref_p2b = v(ref_p2b)
print vref_n1 vref_n2 vref_n4 vref_p1 vref_p2 vref_p4 vref_n1b vref_p2b

* a mismatch sample prints the judged figure once, for the mirror that spreads most (n4, sigma 2.4 %
* against 2.1 % for n1 in 300 samples on the schematic at tt), because a sigma row takes one value a
* sample. the other mirrors' spread is in their own error_ figures.
if mismatch > 0.5
  let ratio_error_pct = error_n4
  print ratio_error_pct
else
  foreach cell n1 n2 n4 p1 p2 p4 n1b p2b
    let ratio_error_pct = error_{$cell}
    print ratio_error_pct
  end
end
.endc

.end
