capacitor ratios between plates, common plate driven, both groups held at ac ground

* extra adds a capacitor across common and a of the mdac and the comparator arrays, for tests
.param extra=0

* mdac, cs = cf = 0.5 pF
Vcommon_m common_m 0 dc 0 ac 1
Va_m a_m 0 0
Vb_m b_m 0 0
Xm common_m a_m b_m cap_array_1to1_w12p855_l12p855_d1
Cextra_m common_m a_m {extra}

* cmfb capacitors across the sensing resistors, 150 fF a side
Vcommon_s common_s 0 dc 0 ac 1
Va_s a_s 0 0
Vb_s b_s 0 0
Xs common_s a_s b_s cap_array_1to1_w7p02_l7p02_d1

* comparator divider, c1 = 100 fF on a, c2 = 300 fF on b
Vcommon_c common_c 0 dc 0 ac 1
Va_c a_c 0 0
Vb_c b_c 0 0
Xc common_c a_c b_c cap_array_1to3_w5p72_l5p72_d1
Cextra_c common_c a_c {extra}

.control
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6

* charge into each group, as capacitance in fF
let ca_m = imag(i(va_m)) / omega * 1e15
let cb_m = imag(i(vb_m)) / omega * 1e15
let ca_s = imag(i(va_s)) / omega * 1e15
let cb_s = imag(i(vb_s)) / omega * 1e15
let ca_c = imag(i(va_c)) / omega * 1e15
let cb_c = imag(i(vb_c)) / omega * 1e15
let cs_m_ff = real(ca_m)
let cf_m_ff = real(cb_m)
let cs_s_ff = real(ca_s)
let cf_s_ff = real(cb_s)
let c1_ff = real(ca_c)
let c2_ff = real(cb_c)
print cs_m_ff cf_m_ff cs_s_ff cf_s_ff c1_ff c2_ff

let cs_cf_error_pct = 100 * (cs_m_ff / cf_m_ff - 1)
print cs_cf_error_pct
let cs_cf_error_pct = 100 * (cs_s_ff / cf_s_ff - 1)
print cs_cf_error_pct
let c1_c2_error_pct = 100 * (c2_ff / (3 * c1_ff) - 1)
print c1_c2_error_pct
.endc

.end
