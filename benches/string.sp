resistor strings, middle tap of the two-unit strings and end-to-end resistance against the designed value

* extra is a resistor across the upper unit of each two-unit string, for tests
.param extra=1e15

* strings at 0.69 um
Vtop_a2 top_a2 0 1
Xa2 top_a2 mid_a2 0 0 resistor_string_w0p69_l8_u2_d1_m2
Rextra_a2 top_a2 mid_a2 {extra}
Vtop_a4 top_a4 0 1
Xa4 top_a4 a4_1 a4_2 a4_3 0 0 resistor_string_w0p69_l8_u4_d1_m2
Vtop_a8 top_a8 0 1
Xa8 top_a8 a8_1 a8_2 a8_3 a8_4 a8_5 a8_6 a8_7 0 0 resistor_string_w0p69_l8_u8_d2_m3

* strings at 1.41 um
Vtop_b2 top_b2 0 1
Xb2 top_b2 mid_b2 0 0 resistor_string_w1p41_l8_u2_d1_m3
Rextra_b2 top_b2 mid_b2 {extra}
Vtop_b4 top_b4 0 1
Xb4 top_b4 b4_1 b4_2 b4_3 0 0 resistor_string_w1p41_l8_u4_d2_m2
Vtop_b8 top_b8 0 1
Xb8 top_b8 b8_1 b8_2 b8_3 b8_4 b8_5 b8_6 b8_7 0 0 resistor_string_w1p41_l8_u8_d1_m3

* one-unit strings of the via stack sweep
Vtop_v2 top_v2 0 1
Xv2 top_v2 0 0 resistor_string_w0p69_l8_u1_d1_m2_pad0p32
Vtop_v3 top_v3 0 1
Xv3 top_v3 0 0 resistor_string_w1p41_l8_u1_d1_m3
Vtop_v4 top_v4 0 1
Xv4 top_v4 0 0 resistor_string_w0p69_l8_u1_d1_m4_pad2
Vtop_v5 top_v5 0 1
Xv5 top_v5 0 0 resistor_string_w1p41_l8_u1_d1_m5_pad3

.control
op

* designed resistance of each string in ohms, from the kit's sheet and head resistance; a test holds these
* to the library's own figure
let design_a2 = 8598.92
let design_a4 = 17197.8
let design_a8 = 34395.7
let design_b2 = 4246.52
let design_b4 = 8493.04
let design_b8 = 16986.1
let design_v2 = 4299.46
let design_v3 = 2123.26
let design_v4 = 4299.46
let design_v5 = 2123.26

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
let ohms_v5 = -v(top_v5) / i(vtop_v5)
print ohms_a2 ohms_a4 ohms_a8 ohms_b2 ohms_b4 ohms_b8 ohms_v2 ohms_v3 ohms_v4 ohms_v5

foreach cell a2 a4 a8 b2 b4 b8 v2 v3 v4 v5
  let resistance_error_pct = 100 * (ohms_{$cell} / design_{$cell} - 1)
  print resistance_error_pct
end
.endc

.end
