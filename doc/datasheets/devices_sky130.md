# devices_sky130 datasheet

The differential pairs and current mirrors of the SKY130 sweep, measured by the `pair` and `mirror` benches on the netlists that the sign-off extracts with parasitic resistance and capacitance (`parasitics = "rc"`). Both benches bias every device at 10 µA per µm of gate width.

The pair table was made by `signoff run signoff/devices_sky130.toml` inside `.ci/run` on a clean clone of commit a4bb998 (verdict `SIGNOFF PASS devices_sky130`), and the mirror table on commit 1a9cc03 (the same verdict). The mirror figures of the a4bb998 run are the same to the digits shown. The corner columns come from the tt, ss and ff runs, and the sigma columns from the 40 mismatch samples at tt (the sign-off's seeds), read from each run's log.

## Differential pairs

Each side carries half of an ideal tail current, into a resistor load that drops 0.3 V. One differential input, swept from −200 to +200 mV in 5 mV steps, drives every pair around its common mode (1.0 V for nmos, 0.1 V for pmos). The offset is the input at which the two drains are equal, found between sweep points. The sign is that of `ga` against `gb`.

| Cell | Rows | Side W / L (µm) | V(tail) at tt (V) | Offset tt (mV) | Offset ss (mV) | Offset ff (mV) | Sigma tt (mV) |
|---|---|---|---|---|---|---|---|
| diff_pair_n_w0p42_l0p15_f8_rows2_d1_m2 | 2 | 3.36 / 0.15 | 0.188 | −0.0000001 | −0.0000001 | −0.0000001 | 27.2 |
| diff_pair_n_w1_l0p5_f12_rows2_d2_m3 | 2 | 12 / 0.5 | 0.139 | −0.0000004 | −0.0000004 | −0.0000004 | 3.24 |
| diff_pair_n_w2_l0p5_f4_rows2_d1_m2 | 2 | 8 / 0.5 | 0.145 | −0.0000002 | −0.0000002 | −0.0000001 | 2.65 |
| diff_pair_n_w4_l1_f16_rows2_d2_m4 | 2 | 64 / 1 | 0.109 | −0.0000072 | −0.0000072 | −0.0000072 | 0.829 |
| diff_pair_n_w1p5_l0p3_f8_rows1_d2_m3 | 1 | 12 / 0.3 | 0.166 | +0.0000792 | +0.0000809 | +0.0000799 | 4.10 |
| diff_pair_n_w3p97_l1_f12_rows1_d2_m4_rw0p31 | 1 | 47.64 / 1 | 0.109 | +0.0008926 | +0.0010315 | +0.0008075 | 0.910 |
| diff_pair_n_w5p13_l0p475_f8_rows1_d3_m3_rw0p325 | 1 | 41.04 / 0.475 | 0.161 | +0.0003355 | +0.0003669 | +0.0003205 | 1.33 |
| diff_pair_p_w0p42_l0p15_f8_rows2_d1_m2 | 2 | 3.36 / 0.15 | 1.107 | −0.0000014 | −0.0000014 | −0.0000013 | 8.77 |
| diff_pair_p_w1_l0p3_f4_rows2_d1_m3 | 2 | 4 / 0.3 | 1.363 | +0.0000002 | +0.0000002 | +0.0000002 | 7.11 |
| diff_pair_p_w2_l0p5_f8_rows1_d2_m2 | 1 | 16 / 0.5 | 1.502 | −0.0006476 | −0.0008411 | −0.0004851 | 2.81 |
| diff_pair_p_w2_l1_f12_rows2_d2_m3 | 2 | 24 / 1 | 1.663 | +0.0000088 | +0.0000089 | +0.0000086 | 1.87 |
| diff_pair_p_w4_l1_f16_rows2_d2_m4 | 2 | 64 / 1 | 1.675 | +0.0000104 | +0.0000106 | +0.0000103 | 1.08 |
| diff_pair_p_w7p86_l1_f4_rows1_d1_m2_rw0p305 | 1 | 31.44 / 1 | 1.687 | −0.0003353 | −0.0004515 | −0.0002851 | 1.80 |
| diff_pair_p_w2p58_l0p5_f4_rows1_d1_m3_rw0p485 | 1 | 10.32 / 0.5 | 1.509 | +0.0002016 | +0.0002680 | +0.0001442 | 3.90 |

The specification's `pair_offset` (within ±0.2 mV at tt, ss and ff) is met by every pair, the worst being +0.0010 mV (the one-row 3.97 µm nmos pair, at ss). A two-row pair is its own image under a half turn with the sides swapped, so its systematic offset is below 0.00002 mV. A one-row pair has a dummy in its middle and its source bus fed at the two A-B boundary columns, so each half of the row is its own image with the sides swapped, and its offset is below 0.0011 mV. The four one-row pairs of 2.58, 3.97, 5.13 and 7.86 µm fingers (7, 11, 15 and 23 contacts a width holds) carry an even count on the columns between two fingers and half of it on the others.

Before commit a4bb998 drew the middle dummy and the fed bus, the 1.5 µm nmos and 2 µm pmos one-row pairs read +0.034 and −0.055 mV in the run of commit 1a9cc03. The four new widths, drawn at their present contact counts but with one middle source column and the source port in the middle of the bus, read +0.012 (2.58 µm), +0.213 (3.97 µm), +0.065 (5.13 µm) and +0.167 mV (7.86 µm) at tt in a sign-off run of the working tree before a4bb998 (not committed), and the 3.97 µm pair read +0.214 mV at ss, outside the limit. An operating point of that drawing's extracted netlist at zero input showed the two causes. The end fingers of side A had 0.41 mV less source drop than the fingers on shared columns (7.86 µm pmos), because an end column's strap and via carry one finger's current. Side B lay nearer the port on the bus, which gave side A 0.17 mV more mean source drop (3.97 µm nmos).

The stretch row `pair_offset_sigma` (at most 2 mV) is judged on `diff_pair_n_w0p42_l0p15_f8_rows2_d1_m2`, the nmos pair of the smallest gate area (0.504 µm² a side), and is missed at 27.2 mV. The six pairs of 19.5 µm² a side and more come under 2 mV (0.829 to 1.87 mV). A sigma of 40 samples also depends on the samples that a device draws, which follow its place in the deck, so adding the four one-row pairs moved the other pairs' figures (the 3.36 µm pmos pair from 11.4 to 8.77 mV). The nmos figures do not follow one Pelgrom coefficient: 0.829 mV at 64 µm² gives 6.6 mV·µm, which predicts 9.3 mV at 0.504 µm², not 27.2 mV. The kit's mismatch model scales with each instance's width. The extracted netlist holds every 0.42 µm finger as its own device, while a schematic instance carries the total width of its fingers. On the schematic netlists the same 40 samples give 13.7 mV for that pair, half the extracted figure, and 0.525 mV for the 64 µm² nmos pair (`signoff sim signoff/devices_sky130.toml pair --corner tt --schematic --samples 40` on commit b2701b5). The 40 extracted samples of the smallest pair lie within ±65 mV, inside the bench's ±200 mV sweep.

V(tail) of a pmos pair is the common source against ground, with the body at the 1.8 V supply. The pmos inputs sit at 0.1 V because the long pmos pairs need up to 1.6 V of source-gate voltage at this current density.

## Current mirrors

Each reference is fed 10 µA per µm of its total width, and the output is held at the reference's drain voltage. The figure is the output current over the ratio times the reference current, minus one.

| Cell | Reference W / L (µm) | V(ref) at tt (V) | Error tt (%) | Error ss (%) | Error ff (%) | Sigma tt (%) |
|---|---|---|---|---|---|---|
| current_mirror_n_w1_l1_f2_r1_d1_m2 | 4 / 1 | 0.887 | +0.135 | +0.107 | +0.166 | 2.45 |
| current_mirror_n_w1_l1_f2_r2_d2_m3 | 4 / 1 | 0.887 | +0.053 | +0.042 | +0.065 | 2.29 |
| current_mirror_n_w2_l0p5_f2_r4_d2_m4 | 8 / 0.5 | 0.828 | −0.052 | −0.043 | −0.061 | 2.07 |
| current_mirror_n_w2_l1_f4_r1_d2_m4_rw0p6 | 16 / 1 | 0.874 | −0.028 | −0.022 | −0.034 | 0.803 |
| current_mirror_n_w4p215_l3p305_f2_r3_d1_m2_rw0p395 | 16.86 / 3.305 | 1.086 | −0.284 | −0.218 | −0.354 | 0.244 |
| current_mirror_p_w1_l1_f2_r1_d1_m2 | 4 / 1 | 0.306 | +0.213 | +0.176 | +0.251 | 1.59 |
| current_mirror_p_w1_l1_f2_r2_d2_m3 | 4 / 1 | 0.306 | +0.099 | +0.082 | +0.117 | 1.35 |
| current_mirror_p_w2_l0p5_f2_r4_d2_m4 | 8 / 0.5 | 0.466 | −0.028 | −0.024 | −0.031 | 1.45 |
| current_mirror_p_w2_l1_f4_r1_d2_m2_rw0p335 | 16 / 1 | 0.271 | −0.036 | −0.031 | −0.040 | 0.855 |
| current_mirror_p_w1_l0p5_f2_r2_d1_m3_rw0p25 | 4 / 0.5 | 0.493 | +0.142 | +0.123 | +0.162 | 2.86 |

V(ref) of a pmos mirror is the reference's drain voltage against ground, with the source at the 1.8 V supply. The names ending in `rw` carry a ring width other than the default 0.29 µm.

The specification's `mirror_ratio_error` (within ±1 % at tt, ss and ff) is met by every cell, the worst being −0.354 % (the ratio-3 nmos mirror at ff). The output units sit at both ends of the row. Before commit 1a9cc03 the dummy columns beyond the row were on the source, and the extraction merged such a dummy's terminals, which handed the end fingers a second source path. Every error was then positive for one or two fingers per unit, with +0.467 % the worst (pmos, ratio 1, at ff). With those columns on the guard ring the same cell reads +0.251 %. The ratio-3 mirror at L = 3.305 µm moved little (−0.333 % to −0.354 % at ff), and its negative error was not traced.

The stretch row `mirror_ratio_sigma` (at most 0.5 %) is judged on `current_mirror_n_w1_l1_f2_r1_d1_m2`, the sweep's smallest mirror, and is missed at 2.45 %. By the usual scaling of mismatch with the square root of gate area, 0.5 % needs about 24 times that area, which is a sizing matter for the blocks. The ratio-3 mirror with 14 times the gate area gives 0.244 %. A sigma from 40 samples has a sampling spread of about ±11 %, and the samples a device draws depend on its place in the deck. For the same reason as for the pairs, the extracted sigma is about 1.2 times the schematic's (2.06 % for the smallest nmos mirror on the schematic, measured at commit 45e51ef).

## MOS row

A MOS row on its own carries no row of the specification: its drain current after extraction is set by the diffusion contact resistance, which no layout removes. It is judged inside the pair and the mirror, where that resistance is common to both sides.
