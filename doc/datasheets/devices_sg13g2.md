# devices_sg13g2 datasheet

The differential pairs and current mirrors of the SG13G2 sweep, measured by the `pair` and `mirror` benches on the netlists that the sign-off extracts with parasitic resistance and capacitance (`parasitics = "rc"`). Both benches bias every device at 10 µA per µm of gate width.

Every table was made by `signoff run signoff/devices_sg13g2.toml` inside `.ci/run` on a clean clone of commit 6f38e50 (verdict line `SIGNOFF PASS devices_sg13g2: 8 passed; not applicable: goals`), and its values were read from that run's ngspice logs. The corner columns come from its tt, ss and ff runs. The sigma columns come from its 40 mismatch samples at tt, which load the kit's tt mismatch sections with seeds 1 to 40. Each sigma is the standard deviation (n − 1) of one cell's figure over those samples, which reproduces the sign-off's own figure for the judged cell.

| Corner | Temperature | Supply | Model sections |
|---|---|---|---|
| tt | 27 °C | 1.2 V | typical |
| ss | 125 °C | 1.14 V | ss MOS, wcs resistors, capacitors and HBT |
| ff | −40 °C | 1.26 V | ff MOS, bcs resistors, capacitors and HBT |

Each deck also holds a bare nmos of minimum size, whose threshold shift tells a mismatch sample from a nominal run. The sign-off lists it as a kit device in no layout.

## Differential pairs

Each side carries half of an ideal tail current, into a resistor load that drops 0.2 V. One differential input, swept from −200 to +200 mV in 5 mV steps, drives every pair around its common mode (0.8 V for nmos, 0 V for pmos). The offset is the input at which the two drains are equal, found between sweep points, and its sign is that of `ga` against `gb`. At that input the drains sit at 1.0 V (nmos) and 0.2 V (pmos) at tt.

| Cell | Rows | Side W / L (µm) | V(tail) at tt (V) | Offset tt (mV) | Offset ss (mV) | Offset ff (mV) | Sigma tt (mV) |
|---|---|---|---|---|---|---|---|
| diff_pair_n_w0p3_l0p13_f8_rows2_d1_m2 | 2 | 2.4 / 0.13 | 0.221 | +0.0006687 | +0.0005377 | +0.0007842 | 7.90 |
| diff_pair_n_w1_l0p5_f12_rows2_d2_m3 | 2 | 12 / 0.5 | 0.308 | +0.0004206 | +0.0002688 | +0.0005677 | 2.19 |
| diff_pair_n_w2_l0p5_f8_rows1_d2_m3 | 1 | 16 / 0.5 | 0.314 | +0.0007489 | +0.0006434 | +0.0008568 | 1.90 |
| diff_pair_n_w4_l1_f16_rows2_d2_m4 | 2 | 64 / 1 | 0.286 | +0.0002529 | +0.0001425 | +0.0003786 | 0.731 |
| diff_pair_n_w10_l1_f4_rows1_d1_m3 | 1 | 40 / 1 | 0.306 | −0.0013177 | −0.0018872 | −0.0010335 | 0.923 |
| diff_pair_p_w0p3_l0p13_f8_rows2_d1_m2 | 2 | 2.4 / 0.13 | 0.673 | +0.0004706 | +0.0004106 | +0.0005369 | 5.47 |
| diff_pair_p_w1_l0p3_f4_rows2_d1_m3 | 2 | 4 / 0.3 | 0.725 | +0.0002828 | +0.0002377 | +0.0003391 | 2.99 |
| diff_pair_p_w2_l0p5_f8_rows1_d2_m2 | 1 | 16 / 0.5 | 0.786 | −0.0005641 | −0.0006486 | −0.0005574 | 1.67 |
| diff_pair_p_w4_l1_f16_rows2_d2_m4 | 2 | 64 / 1 | 0.911 | +0.0001113 | +0.0000932 | +0.0001327 | 0.457 |
| diff_pair_p_w2p38_l0p5_f4_rows1_d1_m3 | 1 | 9.52 / 0.5 | 0.788 | +0.0005892 | +0.0005856 | +0.0006467 | 1.83 |

V(tail) of a pmos pair is the common source against ground, with the body at the supply. At ss the 64 / 1 µm pmos pair has its common source at 0.963 V, with the gates at 0 V and the supply at 1.14 V.

| Row | Worst | Limit | Corners | Result |
|---|---|---|---|---|
| pair_offset | −0.0018872 mV (diff_pair_n_w10_l1_f4_rows1_d1_m3, ss) | ±0.2 mV | tt, ss, ff | met |
| pair_offset_sigma (stretch) | 7.90 mV (diff_pair_n_w0p3_l0p13_f8_rows2_d1_m2) | at most 2 mV | tt, 40 samples | missed |

The specification's `pair_offset` is met by every pair, and every offset of the ten pairs lies within ±0.0019 mV at all three corners, on one row as on two.

The stretch row `pair_offset_sigma` is judged on `diff_pair_n_w0p3_l0p13_f8_rows2_d1_m2`, the nmos pair of the smallest gate (2.4 / 0.13 µm a side, which the smallest pmos pair shares), and is missed at 7.90 mV (7.899104 mV in the sign-off's note). A mismatch sample prints that pair's offset once as the judged figure, and every pair's offset beside it, from which the other sigmas are taken. The five pairs of 16 / 0.5 µm a side and larger come under 2 mV (0.457 to 1.90 mV), and so does the 9.52 / 0.5 µm pmos pair (1.83 mV). The 12 / 0.5 µm nmos pair reads 2.19 mV. The 40 samples of the judged pair lie between −13.1 and +16.1 mV, inside the bench's ±200 mV sweep.

## Current mirrors

Each reference is fed 10 µA per µm of its total width, and the output is held at the reference's drain voltage. The figure is the output current over the ratio times the reference current, minus one.

| Cell | Reference W / L (µm) | V(ref) at tt (V) | Error tt (%) | Error ss (%) | Error ff (%) | Sigma tt (%) |
|---|---|---|---|---|---|---|
| current_mirror_n_w1_l1_f2_r1_d1_m2 | 4 / 1 | 0.501 | +0.0490 | +0.0372 | +0.0600 | 1.98 |
| current_mirror_n_w1_l1_f2_r2_d2_m3 | 4 / 1 | 0.501 | +0.0032 | +0.0023 | +0.0041 | 1.63 |
| current_mirror_n_w2_l0p5_f2_r4_d2_m4 | 8 / 0.5 | 0.457 | −0.0540 | −0.0440 | −0.0629 | 2.34 |
| current_mirror_n_w2_l1_f4_r1_d2_m4_rw2p2 | 16 / 1 | 0.496 | −0.0071 | −0.0055 | −0.0087 | 1.07 |
| current_mirror_p_w1_l1_f2_r1_d1_m2 | 4 / 1 | 0.377 | +0.0272 | +0.0232 | +0.0309 | 0.717 |
| current_mirror_p_w1_l1_f2_r2_d2_m3 | 4 / 1 | 0.376 | +0.0029 | +0.0025 | +0.0032 | 0.714 |
| current_mirror_p_w2_l0p5_f2_r4_d2_m4 | 8 / 0.5 | 0.491 | −0.0220 | −0.0188 | −0.0254 | 0.714 |
| current_mirror_p_w1_l0p5_f2_r2_d1_m3_rw0p345 | 4 / 0.5 | 0.501 | +0.0078 | +0.0067 | +0.0088 | 1.29 |

V(ref) of a pmos mirror is the reference's drain voltage against ground, with the source at the supply. The names ending in `rw` carry a ring width other than the kit's default 0.36 µm.

| Row | Worst | Limit | Corners | Result |
|---|---|---|---|---|
| mirror_ratio_error | −0.0629 % (current_mirror_n_w2_l0p5_f2_r4_d2_m4, ff) | ±1 % | tt, ss, ff | met |
| mirror_ratio_sigma (stretch) | 2.34 % (current_mirror_n_w2_l0p5_f2_r4_d2_m4) | at most 0.5 % | tt, 40 samples | missed |

The specification's `mirror_ratio_error` is met by every cell, and every error lies within ±0.063 % at all three corners.

The stretch row `mirror_ratio_sigma` is judged on `current_mirror_n_w2_l0p5_f2_r4_d2_m4`, the ratio-4 nmos mirror, which spreads most of the eight in these samples, and is missed at 2.34 % (2.341336 % in the sign-off's note). As for the pairs, a sample prints the judged figure once and every mirror's error beside it. No mirror of the sweep comes under 0.5 %. The pmos mirrors of 4 / 1 and 8 / 0.5 µm come nearest, at 0.714 to 0.717 %.

## MOS row

The nine MOS rows of the sweep are measured by no bench and carry no row of the specification. They pass DRC, LVS, extraction and the LEF check in the same run.
