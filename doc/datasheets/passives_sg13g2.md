# passives_sg13g2 datasheet

The MiM capacitor arrays and poly resistor strings of the SG13G2 sweep, measured by the `caps` and `string` benches on the netlists that the sign-off extracts with parasitic capacitance only (`parasitics = "c"`).

Every table was made by `signoff run signoff/passives_sg13g2.toml` inside `.ci/run` on a clean clone of commit 6f38e50 (verdict line `SIGNOFF PASS passives_sg13g2: 8 passed; not applicable: goals`). Its values were read from that run's ngspice logs, and the wiring capacitances from the netlists that it extracted. The corner columns come from its tt, ss and ff runs, and no mismatch is simulated for these benches. The corners are tt at 27 °C, ss at 125 °C with the kit's wcs resistor, capacitor and HBT sections, and ff at −40 °C with the bcs ones. They also set a supply of 1.2, 1.14 and 1.26 V, which neither bench uses.

## Capacitor arrays

The bench drives the common plate with 1 V of AC at 1 MHz, holds both groups at AC ground through voltage sources, and reads each group's capacitance from its current. Wiring from a group to ground therefore does not count, and only capacitance between the common node and a group enters a ratio.

| Array | Use | Unit (µm) | Groups | Designed (fF) | tt (fF) | ss (fF) | ff (fF) |
|---|---|---|---|---|---|---|---|
| cap_array_1to1_w12p855_l12p855_d1 | MDAC Cs, Cf | 12.855 × 12.855 | 2 + 2 | 499.87 + 499.87 | 510.01 + 509.69 | 559.79 + 559.47 | 460.33 + 460.01 |
| cap_array_1to1_w7p02_l7p02_d1 | CMFB capacitors | 7.02 × 7.02 | 2 + 2 | 150.09 + 150.09 | 156.26 + 156.08 | 171.11 + 170.93 | 141.45 + 141.27 |
| cap_array_1to3_w5p72_l5p72_d1 | comparator divider C1, C2 | 5.72 × 5.72 | 2 + 6 | 99.99 + 299.96 | 104.33 + 313.11 | 114.18 + 342.67 | 94.49 + 283.60 |

| Row | Array | tt (%) | ss (%) | ff (%) | Limit |
|---|---|---|---|---|---|
| cs_cf_ratio_error | MDAC | +0.0628 | +0.0572 | +0.0695 | ±0.2 % |
| cs_cf_ratio_error | CMFB | +0.1156 | +0.1056 | +0.1277 | ±0.2 % |
| c1_c2_ratio_error | comparator | +0.0407 | +0.0372 | +0.0450 | ±0.2 % |

Both rows are met, the worst being +0.1277 % for Cs over Cf (the CMFB array at ff) and +0.0450 % for C2 over three C1 (at ff). The designed value is the kit model's 1.5 fF/µm² × W × L + 0.04 fF/µm × 2(W + L) a unit (cap_cmim at tt, from the kit table). Magic extracts every unit as a cap_cmim of its drawn W and L, and at tt each group reads exactly its designed value plus the wiring capacitance extracted between the group and the common node.

| Array | `a` to `common` (fF) | `b` to `common` (fF) |
|---|---|---|
| MDAC | 10.14 | 9.82 |
| CMFB | 6.17 | 5.99 |
| comparator | 4.34 | 13.15 |

In the 1:1 arrays the wiring of `a` exceeds that of `b` by 0.32 fF (MDAC) and 0.18 fF (CMFB), which accounts for the whole Cs over Cf error. In the comparator array the wiring of `b` exceeds three times that of `a` by 0.13 fF. The wiring does not follow the capacitor corner, so these differences are the same at ss and ff, and every error is largest at ff, where the MiM capacitance is smallest. The jarlay reference manual, section Capacitor array, traces the excess of `a` to the far bus of each band.

The sweep also holds six arrays that no bench judges. These are the 1.64 µm units of both patterns (`cap_array_1to1_w1p64_l1p64_d1`, `cap_array_1to3_w1p64_l1p64_d2`), the tall 4 × 8 µm units (`cap_array_1to3_w4_l8_d1`) and the arrays of two and three dummy rings `cap_array_1to3_w5_l5_d2`, `cap_array_1to1_w7p095_l7p98_d2` and `cap_array_1to3_w5p065_l2p62_d3`. All six pass the sign-off's DRC, LVS and LEF check in this run, and the structure check that `make test` runs before the sign-off reports no finding on any of the 49 SG13G2 cells.

## Resistor strings

The bench holds 1.2 V across each string's ends at every corner (`t0` at 1.2 V, `tN` and `b` at ground). The middle tap of a two-unit string is compared with the mean of its ends, over the end-to-end voltage. The resistance is the end-to-end voltage over the current. The designed value is the kit model's 260 Ω/sq × L/(W + 0.012 µm) + 70 Ω·µm/W a unit (rppd at tt, from the kit table). The error column is the bench's own figure, which is taken against the designed values written in the deck, those of the expression to six significant digits (17002.7 Ω for the eight-unit 1 µm string).

| String | Width (µm) | Units | Designed (Ω) | tt (Ω) | Error tt (%) | ss (Ω) | ff (Ω) |
|---|---|---|---|---|---|---|---|
| resistor_string_w0p5_l8_u2_d1_m2 | 0.5 | 2 | 8405.00 | 8405.1 | +0.00081 | 9374.7 | 7540.2 |
| resistor_string_w0p5_l8_u4_d1_m2 | 0.5 | 4 | 16810.00 | 16810.1 | +0.00034 | 18749.4 | 15080.4 |
| resistor_string_w0p5_l8_u8_d2_m3 | 0.5 | 8 | 33620.00 | 33620.1 | +0.00022 | 37498.7 | 30160.7 |
| resistor_string_w1_l8_u2_d1_m3 | 1 | 2 | 4250.67 | 4250.7 | +0.00086 | 4741.4 | 3813.1 |
| resistor_string_w1_l8_u4_d2_m2 | 1 | 4 | 8501.34 | 8501.4 | +0.00039 | 9482.8 | 7626.1 |
| resistor_string_w1_l8_u8_d1_m3 | 1 | 8 | 17002.69 | 17002.7 | +0.00015 | 18965.7 | 15252.1 |
| resistor_string_w0p5_l8_u1_d1_m2 | 0.5 | 1 | 4202.50 | 4202.6 | +0.00265 | 4687.5 | 3770.2 |
| resistor_string_w1_l8_u1_d1_m3 | 1 | 1 | 2125.34 | 2125.4 | +0.00246 | 2370.8 | 1906.6 |
| resistor_string_w0p5_l8_u1_d1_m4_pad2 | 0.5 | 1 | 4202.50 | 4202.6 | +0.00265 | 4687.5 | 3770.2 |
| resistor_string_w0p5_l8_u1_d1_m5_pad1p2 | 0.5 | 1 | 4202.50 | 4202.6 | +0.00265 | 4687.5 | 3770.2 |
| resistor_string_w1_l8_u1_d1_m5_pad2 | 1 | 1 | 2125.34 | 2125.4 | +0.00246 | 2370.8 | 1906.6 |
| resistor_string_w0p5_l8_u1_d1_m5_pad2p4 | 0.5 | 1 | 4202.50 | 4202.6 | +0.00265 | 4687.5 | 3770.2 |
| resistor_string_w1_l8_u1_d1_m5_pad3 | 1 | 1 | 2125.34 | 2125.4 | +0.00246 | 2370.8 | 1906.6 |

| Row | Worst | Limit | Corners |
|---|---|---|---|
| midpoint_error | −4.63e-5 % (1 µm string, ss) | ±0.1 % | tt, ss, ff |
| string_resistance_error | +0.00265 % (0.5 µm one-unit strings) | ±2 % | tt |

Both rows are met. The string bench is judged with `parasitics = "c"`, so wiring resistance is not extracted. The extracted netlist holds the drawn resistor bodies and wiring capacitance only (the sign-off reports 0 resistors of wiring for every string), so these rows judge the drawn strips, which LVS does not compare, and wiring resistance is not covered. Both strips of each two-unit string are extracted with the same W and L. The resistance row is held at tt only, because the kit's resistor corners move the sheet resistance by design. In this run the strings read +11.54 to +11.55 % against the designed value at ss and −10.29 to −10.30 % at ff.

The one-unit strings carry the via stack sweep. Counted in the GDS that the run built, each head rises through one Via1 to Metal2, 2 × 2 Via1 and Via2 to Metal3, and 4 × 4 cuts on Via1 to Via3 to Metal4 (2 µm pad). To Metal5 it carries 3 × 3, 4 × 4, 5 × 5 and 6 × 6 cuts on every via level (1.2, 2, 2.4 and 3 µm pads). The sign-off's DRC and LVS pass on all seven.
