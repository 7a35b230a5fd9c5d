# passives_sky130 datasheet

The MiM capacitor arrays and poly resistor strings of the SKY130 sweep, measured by the `caps` and `string` benches on the netlists that the sign-off extracts with parasitic capacitance only (`parasitics = "c"`, because Magic's resistance extraction fails on cells without a MOS).

Every table was made by `signoff run signoff/passives_sky130.toml` on commit 260ebc1, run by `make test` (verdict `SIGNOFF PASS passives_sky130`). The corner columns come from its tt, ss and ff runs, read from each run's log. The corners are tt at 27 °C, ss at 125 °C with high resistors and capacitors, and ff at −40 °C with low ones.

## Capacitor arrays

The bench drives the common plate with 1 V of AC at 1 MHz, holds both groups at AC ground through voltage sources, and reads each group's capacitance from its current. Wiring from a group to ground therefore does not count, and only capacitance between the common node and a group enters a ratio.

| Array | Use | Unit (µm) | Groups | Designed (fF) | tt (fF) | ss (fF) | ff (fF) |
|---|---|---|---|---|---|---|---|
| cap_array_1to1_w11p03_l11p03_d1 | MDAC Cs, Cf | 11.03 × 11.03 | 2 + 2 | 499.97 + 499.97 | 528.45 + 528.32 | 595.46 + 595.33 | 465.92 + 465.80 |
| cap_array_1to1_w5p975_l5p975_d1 | CMFB capacitors | 5.975 × 5.975 | 2 + 2 | 150.06 + 150.06 | 160.90 + 160.85 | 183.39 + 183.33 | 140.28 + 140.23 |
| cap_array_1to3_w4p85_l4p85_d1 | comparator divider C1, C2 | 4.85 × 4.85 | 2 + 6 | 100.00 + 300.00 | 107.70 + 322.98 | 123.48 + 370.32 | 93.35 + 279.93 |

| Row | Array | tt (%) | ss (%) | ff (%) | Limit |
|---|---|---|---|---|---|
| cs_cf_ratio_error | MDAC | +0.0233 | +0.0206 | +0.0264 | ±0.2 % |
| cs_cf_ratio_error | CMFB | +0.0357 | +0.0313 | +0.0409 | ±0.2 % |
| c1_c2_ratio_error | comparator | −0.0399 | −0.0348 | −0.0461 | ±0.2 % |

Both rows are met, the worst being +0.0409 % for Cs over Cf (the CMFB array at ff) and −0.0461 % for C2 over three C1 (at ff). The designed value is the kit model's 2 fF/µm² × (W + 0.15 µm)(L + 0.15 µm) a unit. The extracted groups read 5.7 to 7.7 % above it at tt, because Magic adds the metal4-to-metal3 overlap over every MiM (84 aF/µm²) as wiring capacitance, although the MiM's own top plate lies between those metals. That part grows with the unit count, so it cancels in both ratios. The comparator's divider is not designed yet, and its 50 fF units are the size chosen here for it. The 1 µm arrays and the 3 × 6 µm array of the sweep are drawn and pass DRC, LVS and the structure check, but no bench judges them (design review R14).

## Resistor strings

The bench holds 1 V across each string's ends (`t0` at 1 V, `tN` and `b` at ground). The middle tap of a two-unit string is compared with the mean of its ends, over the end-to-end voltage. The resistance is the end-to-end voltage over the current, against the designed value that the library computes from the kit's sheet and head resistance.

| String | Width (µm) | Units | Designed (Ω) | tt (Ω) | Error tt (%) | ss (Ω) | ff (Ω) |
|---|---|---|---|---|---|---|---|
| resistor_string_w0p69_l8_u2_d1_m2 | 0.69 | 2 | 8598.92 | 8587.0 | −0.139 | 10149 | 7262.4 |
| resistor_string_w0p69_l8_u4_d1_m2 | 0.69 | 4 | 17197.8 | 17174 | −0.138 | 20298 | 14525 |
| resistor_string_w0p69_l8_u8_d2_m3 | 0.69 | 8 | 34395.7 | 34348 | −0.139 | 40597 | 29049 |
| resistor_string_w1p41_l8_u2_d1_m3 | 1.41 | 2 | 4246.52 | 4240.7 | −0.137 | 5048.7 | 3559.6 |
| resistor_string_w1p41_l8_u4_d2_m2 | 1.41 | 4 | 8493.04 | 8481.4 | −0.137 | 10097 | 7119.1 |
| resistor_string_w1p41_l8_u8_d1_m3 | 1.41 | 8 | 16986.1 | 16963 | −0.137 | 20195 | 14238 |
| resistor_string_w0p69_l8_u1_d1_m2_pad0p32 | 0.69 | 1 | 4299.46 | 4293.5 | −0.139 | 5074.6 | 3631.2 |
| resistor_string_w1p41_l8_u1_d1_m3 | 1.41 | 1 | 2123.26 | 2120.3 | −0.137 | 2524.4 | 1779.8 |
| resistor_string_w0p69_l8_u1_d1_m4_pad2 | 0.69 | 1 | 4299.46 | 4293.5 | −0.139 | 5074.6 | 3631.2 |
| resistor_string_w1p41_l8_u1_d1_m5_pad3 | 1.41 | 1 | 2123.26 | 2120.3 | −0.137 | 2524.4 | 1779.8 |

| Row | Worst | Limit | Corners |
|---|---|---|---|
| midpoint_error | +1.3e-10 % (0.69 µm string, ss) | ±0.1 % | tt, ss, ff |
| string_resistance_error | −0.139 % (0.69 µm strings) | ±2 % | tt |

Both rows are met. With `parasitics = "c"` the extracted netlist holds the drawn resistor bodies and no wiring resistance, so these rows judge the drawn strips only, which LVS does not compare, and the middle tap of two equal strips sits at the mean of its ends within numerical noise. Wiring resistance is not covered. A scratch extraction with resistance, which is not committed, read about 32 Ω of wiring a unit at 0.69 µm and 26 Ω at 1.41 µm (0.75 % and 1.2 % of a unit). In the two-unit 0.69 µm string it read 16.168 Ω from `t0` and from `t2` to their devices, and 15.875 Ω from `t1` to both. The tt error of −0.14 % is the body's temperature coefficient, because the model refers it to 30 °C and the bench runs at 27 °C. The ss and ff columns move by +18 % and −16 %, as the kit's resistor corners do, which is why the resistance row is held at tt only.

The one-unit strings carry the via stack sweep. Their heads rise through one via1 to metal2 (0.32 µm pad), 2 × 2 via1 and via2 to metal3, 6 × 6 via1 and 5 × 5 via2 and via3 to metal4 (2 µm pad), and 9 × 9 via1, 7 × 7 via2 and via3 and one via4 to metal5 (3 µm pad). The sign-off's DRC and LVS pass on all four.
