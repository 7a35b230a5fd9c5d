# devices_sky130 datasheet

The current mirrors of the SKY130 sweep, measured by the `mirror` bench on the netlists that the sign-off extracts with parasitic resistance and capacitance (`parasitics = "rc"`). Each reference is fed 10 µA per µm of its total width and the output is held at the reference's drain voltage. The figure is the output current over the ratio times the reference current, minus one.

The table was made by `signoff sim signoff/devices_sky130.toml mirror --corner tt,ss,ff --samples 0` and the sigma column by `signoff sim signoff/devices_sky130.toml mirror --corner tt` (40 mismatch samples, the sign-off's seeds), both on the layouts and bench of commit 45e51ef.

| Cell | Reference W / L (µm) | V(ref) at tt (V) | Error tt (%) | Error ss (%) | Error ff (%) | Sigma tt (%) |
|---|---|---|---|---|---|---|
| current_mirror_n_w1_l1_f2_r1_d1_m2 | 4 / 1 | 0.887 | +0.251 | +0.199 | +0.309 | 2.45 |
| current_mirror_n_w1_l1_f2_r2_d2_m3 | 4 / 1 | 0.887 | +0.176 | +0.139 | +0.217 | 2.30 |
| current_mirror_n_w2_l0p5_f2_r4_d2_m4 | 8 / 0.5 | 0.828 | +0.071 | +0.059 | +0.085 | 2.08 |
| current_mirror_n_w2_l1_f4_r1_d2_m4_rw0p6 | 16 / 1 | 0.874 | +0.151 | +0.121 | +0.185 | 0.804 |
| current_mirror_n_w4p215_l3p305_f2_r3_d1_m2_rw0p395 | 16.86 / 3.305 | 1.086 | −0.267 | −0.206 | −0.333 | 0.244 |
| current_mirror_p_w1_l1_f2_r1_d1_m2 | 4 / 1 | 0.306 | +0.396 | +0.327 | +0.467 | 1.60 |
| current_mirror_p_w1_l1_f2_r2_d2_m3 | 4 / 1 | 0.306 | +0.298 | +0.246 | +0.352 | 1.35 |
| current_mirror_p_w2_l0p5_f2_r4_d2_m4 | 8 / 0.5 | 0.466 | +0.172 | +0.150 | +0.197 | 1.45 |
| current_mirror_p_w2_l1_f4_r1_d2_m2_rw0p335 | 16 / 1 | 0.271 | +0.256 | +0.223 | +0.290 | 0.858 |
| current_mirror_p_w1_l0p5_f2_r2_d1_m3_rw0p25 | 4 / 0.5 | 0.493 | +0.269 | +0.234 | +0.307 | 2.86 |

V(ref) of a pmos mirror is the reference's drain voltage against ground, with the source at the 1.8 V supply. The names ending in `rw` carry a ring width other than the default 0.29 µm. The ring does not touch the devices, and the first six cells gave the same errors with the ring of commit e86027e.

The specification's `mirror_ratio_error` (within ±1 % at tt, ss and ff) is met by every cell, the worst being +0.467 % (pmos, ratio 1, at ff). The stretch row `mirror_ratio_sigma` (at most 0.5 %) is judged on `current_mirror_n_w1_l1_f2_r1_d1_m2`, the sweep's smallest mirror, and is missed at 2.45 %. By the usual scaling of mismatch with the square root of gate area, 0.5 % needs about 24 times that area, which is a sizing matter for the blocks. The ratio-3 mirror with a 16.86 µm by 3.305 µm reference, 14 times the gate area, gives 0.244 %.

A sigma from 40 samples has a sampling spread of about ±11 %, and the samples a device draws depend on its place in the deck. When four mirrors were added to the deck at commit 45e51ef, the sigma of the pmos mirrors moved (ratio 4 from 1.97 % to 1.45 %) while the nmos ratio-1 cell, the first in the deck and the one the row judges, kept 2.45 %.

The systematic error is positive in every cell of one or two fingers per unit at lengths of 1 µm or less. The output units sit at both ends of the row, and a row's end source column serves one active finger where an inner column serves two. The end columns carry half the contacts of an inner column, which took the worst case from +0.634 % to +0.467 %. The rest of the error was not traced further. The error falls roughly as one over the ratio, because only the two end fingers gain. The ratio-3 mirror at L = 3.305 µm is the only cell with a negative error (−0.267 % at tt). Its cause was not traced either.

The extracted netlist holds each finger as its own device, so the kit's width-dependent mismatch scaling sees the finger width rather than the total, and the extracted sigma is about 1.2 times the schematic's (2.06 % for the smallest nmos mirror).

A MOS row on its own carries no row of the specification: its drain current after extraction is set by the diffusion contact resistance, which no layout removes. It is judged inside the mirror, where that resistance is common to both sides.
