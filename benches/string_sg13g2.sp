resistor strings, middle tap of the two-unit strings and end-to-end resistance against the designed value

* extra is a resistor across the upper unit of each two-unit string, for tests
.param extra=1e15

* strings at 0.5 um
Vtop_a2 top_a2 0 1.2
Xa2 top_a2 mid_a2 0 0 resistor_string_w0p5_l8_u2_d1_m2
Rextra_a2 top_a2 mid_a2 {extra}
Vtop_a4 top_a4 0 1.2
Xa4 top_a4 a4_1 a4_2 a4_3 0 0 resistor_string_w0p5_l8_u4_d1_m2
Vtop_a8 top_a8 0 1.2
Xa8 top_a8 a8_1 a8_2 a8_3 a8_4 a8_5 a8_6 a8_7 0 0 resistor_string_w0p5_l8_u8_d2_m3

* strings at 1 um
Vtop_b2 top_b2 0 1.2
Xb2 top_b2 mid_b2 0 0 resistor_string_w1_l8_u2_d1_m3
Rextra_b2 top_b2 mid_b2 {extra}
Vtop_b4 top_b4 0 1.2
Xb4 top_b4 b4_1 b4_2 b4_3 0 0 resistor_string_w1_l8_u4_d2_m2
Vtop_b8 top_b8 0 1.2
Xb8 top_b8 b8_1 b8_2 b8_3 b8_4 b8_5 b8_6 b8_7 0 0 resistor_string_w1_l8_u8_d1_m3

* one-unit strings of the via stack sweep; the metal5 ones carry 3 x 3 to 6 x 6 cuts a via level
Vtop_v2 top_v2 0 1.2
Xv2 top_v2 0 0 resistor_string_w0p5_l8_u1_d1_m2
Vtop_v3 top_v3 0 1.2
Xv3 top_v3 0 0 resistor_string_w1_l8_u1_d1_m3
Vtop_v4 top_v4 0 1.2
Xv4 top_v4 0 0 resistor_string_w0p5_l8_u1_d1_m4_pad2
Vtop_v5a top_v5a 0 1.2
Xv5a top_v5a 0 0 resistor_string_w0p5_l8_u1_d1_m5_pad1p2
Vtop_v5b top_v5b 0 1.2
Xv5b top_v5b 0 0 resistor_string_w1_l8_u1_d1_m5_pad2
Vtop_v5c top_v5c 0 1.2
Xv5c top_v5c 0 0 resistor_string_w0p5_l8_u1_d1_m5_pad2p4
Vtop_v5d top_v5d 0 1.2
Xv5d top_v5d 0 0 resistor_string_w1_l8_u1_d1_m5_pad3

.control
op

* designed resistance of each string in ohms, from the kit's sheet and head resistance; a test holds these
* to the library's own figure
let design_a2 = 8405
let design_a4 = 16810
let design_a8 = 33620
let design_b2 = 4250.67
let design_b4 = 8501.34
let design_b8 = 17002.7
let design_v2 = 4202.5
let design_v3 = 2125.34
let design_v4 = 4202.5
let design_v5a = 4202.5
let design_v5b = 2125.34
let design_v5c = 4202.5
let design_v5d = 2125.34

* middle tap against the mean of the ends, over the end-to-end voltage
let midpoint_error_pct = 100 * (v(mid_a2) - v(top_a2) / 2) / v(top_a2)
print midpoint_error_pct
let midpoint_error_pct = 100 * (v(mid_b2) - v(top_b2) / 2) / v(top_b2)
print midpoint_error_pct

let ohms_a2 = -v(top_a2) / i(vtop_a2)
let ohms_a4 = -v(top_a4) / i(vtop_a4)
let ohms_a8 = -v(top_a8) / i(vtop_a8)
let ohms_b2 = -v(top_b2) / i(vtop_b2)
let ohms_b4 = -v(top_b4) / i(vtop_b4)
let ohms_b8 = -v(top_b8) / i(vtop_b8)
let ohms_v2 = -v(top_v2) / i(vtop_v2)
let ohms_v3 = -v(top_v3) / i(vtop_v3)
let ohms_v4 = -v(top_v4) / i(vtop_v4)
let ohms_v5a = -v(top_v5a) / i(vtop_v5a)
let ohms_v5b = -v(top_v5b) / i(vtop_v5b)
let ohms_v5c = -v(top_v5c) / i(vtop_v5c)
let ohms_v5d = -v(top_v5d) / i(vtop_v5d)
print ohms_a2 ohms_a4 ohms_a8 ohms_b2 ohms_b4 ohms_b8 ohms_v2 ohms_v3 ohms_v4 ohms_v5a ohms_v5b ohms_v5c ohms_v5d

foreach cell a2 a4 a8 b2 b4 b8 v2 v3 v4 v5a v5b v5c v5d
  let resistance_error_pct = 100 * (ohms_{$cell} / design_{$cell} - 1)
  print resistance_error_pct
end
.endc

.end
