# jarlay reference manual

A primitive is a function of the kit table and its parameters that returns a cell and its subcircuit. Sizes are integer nanometres on the kit's 5 nm grid, and a shape off that grid is an error when it is made. The cell name is checked first. SPICE, LEF and GDS must all take it as it is, so it holds ASCII letters, digits and underscores only and starts with a letter, and any other name is refused with the character and its position. Every size and count parameter is then checked for its type before anything else is read. It must be a whole number (a Python or NumPy integer). A bool, string, float, NaN or infinity is refused with a `ValueError` that names the parameter and the value given, even where the float's value is whole (`420.0`). Rules are asked for by role (for example `contact.gate_space`), and the kit table maps each role to the value of a rule named as in the kit's rule manual (`licon.11` on SKY130), so every error message names the rule it breaks. Where several rules set the least value of one size, the largest of them is reported with its rule, so the value given in the message is accepted.

## MOS row

One diffusion strip carries the active fingers with `dummies` gates at each end, on one gate pitch of L plus a contacted source/drain column (contact and twice the contact-to-gate space). Every column is contacted and strapped on metal1, and each metal1 strap rises to its net's metal2 bus above the row. The active gates join on a poly bar below the row with contacts between the gates, a local-interconnect strap and a metal1 gate bus. The dummy gates of each end share a second poly bar further down, whose strap runs to the guard ring, so a dummy's gate is tied to the body. The diffusion column between the last dummy and the row belongs to the end finger. Every other dummy column is tied to the guard ring by a local-interconnect strap, so no dummy has both diffusions on a signal net. Magic extracts such a dummy with its two terminals merged into one node, and the end finger then gains a second source path through the dummy's far column. With both dummy columns on the source, the one-row pmos pair with 2 µm fingers (`diff_pair_p_w2_l0p5_f8_rows1_d2_m2`) read +0.77 mV of offset after extraction at commit 3e18533, and −0.055 mV with the columns on the ring (the sign-off run of commit 1a9cc03, before the one-row pair had its middle dummy). The row sits in a guard ring: a substrate ring (p tap) for nmos and an n-well ring (n tap, with the well over the whole cell) for pmos.

SG13G2 has no local interconnect, so its contacts land on metal1, and a strap that crosses another net's metal1 on SKY130 can't be drawn there. On such a kit the dummies are tied on metal1 by straps that leave the row vertically. The dummy gates' strap runs down to the bottom side of the ring, where nothing else lies. The outer dummy columns run up to the top side in the MOS row and the mirror, whose gate bus reaches past a row end to its port, and down in the pair, whose rows face each other across the bus sets. The gate contact row also sits lower, so that the gate landing and the column metal keep the metal1 space (0.22 µm). A nmos on SG13G2 has no implant of its own (it is Activ outside pSD), so the ring's pSD keeps 0.3 µm from every nmos gate (pSD.j). A ring around either device type therefore keeps 0.6 µm of clearance on SG13G2.

| Parameter | Meaning |
|---|---|
| `type` | `n` or `p` |
| `width` | finger width, from the device's minimum (0.42 µm on SKY130, 0.30 µm on SG13G2, where a narrower finger holds no contact) to the kit's finger cap (20 µm on SKY130, 10 µm on SG13G2) |
| `length` | gate length, from the device's minimum |
| `fingers` | active fingers, odd or even |
| `dummies` | dummy gates at each end, at least 1 |
| `top` | metal of the ports (`metal2` to `metal4`); a via stack brings each terminal up |

| Port | Net |
|---|---|
| `d` | drain bus, pad in the middle of the row |
| `g` | gate bus, pad left of the row |
| `s` | source bus, pad in the middle of the row |
| `b` | guard ring (metal1) |

The subcircuit lists the active device (total width, finger count in `nf` on SKY130 and `ng` on SG13G2) and, at each end, the dummy beside the row (from the neighbouring terminal to `b`, gate on `b`) and one device for the other dummies of that end, with every terminal on `b`.

## Differential pair

The two sides A and B share one source. On one row they sit as ABBA, and on two rows as ABBA over BAAB, so both sides have one centroid. Each side has two units a row, and every unit has `fingers / (2 × rows)` fingers. The source columns fall on every A-B boundary, and a drain column always lies between two fingers of one side. Each unit has its own gate bar, contacts and metal1 strap, with a contact at each inner column (or on the gate of a one-finger unit). A metal1 stub runs down from the middle of each unit across two metal2 gate buses below the row, `ga` the nearer, and lands with one via on its own bus. Every stub therefore crosses the other side's bus once. Above the row the buses are `da`, `s` and `db`, nearest first, and every column strap rises across all three. Each side thus sees the same wire lengths, vias and crossings, which a test measures from the GDS.

The upper row of a two-row pair is the lower row turned by 180° with A and B swapped. Its buses face the lower row's buses across a gap. Three metal3 joins tie `da`, `s` and `db` of the two bus sets, with `s` in the middle, and two metal3 straps at the far ends tie the gate buses (`ga` at the left, `gb` at the right). The whole cell is its own image under that turn with the sides swapped, so this holds for the source resistance too. The source port sits on the `s` join halfway between the bus sets, and the drain ports on the joins, one the image of the other.

Every end finger of one ABBA row belongs to side A, so one row is drawn so that each half of it is its own image with the sides swapped. A dummy gate, tied to the body by a local-interconnect strap down to the guard ring, splits the middle source column into two. The end columns and the two columns beside that dummy each serve one finger, and they carry half the contacts of a column between two fingers. The source bus is the farthest of the three buses (`da`, `db`, `s`, nearest first). It is fed from a metal2 bar beyond it, which meets the bus only at the two A-B boundary columns and carries the source port in its middle, so no source current crosses the middle of the row. Each finger then sees the same contacts, strap and via to the bus, and the same bus length to its feed point. Before this, one row had one middle source column and a source port in the middle of the bus. The end fingers of side A then saw half the strap and via current of the others, and the inner fingers of side B the shorter bus. The two effects have opposite signs. At 10 µA/µm the 3.97 µm nmos pair with 12 fingers a side read +0.213 mV at tt and the 7.86 µm pmos pair with 4 fingers +0.167 mV, where the drawing above gives +0.0009 and −0.0003 mV (the datasheet's run).

The column between two fingers carries the most contacts that its width holds, and on one row an odd count loses one contact, so the half columns carry exactly half. One row therefore takes every width that holds two contacts (0.59 µm on SKY130, 0.64 µm on SG13G2), and a narrower width is refused with that width and a pointer to two rows, even below the device's own minimum. A unit of odd size ends on drain columns, which on one row would put `da` on both end columns and `db` on none, so one row also takes only even units (fingers per side a multiple of 4). Two rows take any width and any unit size, because the upper row puts side B at the ends. With odd units the lower row's end columns are `da` and the upper row's `db`.

| Parameter | Meaning |
|---|---|
| `type`, `width`, `length`, `dummies`, `top` | as for the MOS row |
| `fingers` | fingers per side, a multiple of 4 |
| `rows` | 1 (ABBA) or 2 (ABBA over BAAB) |

| Port | Net |
|---|---|
| `da`, `db` | drains of sides A and B |
| `ga`, `gb` | gates of sides A and B |
| `s` | common source |
| `b` | guard ring |

Adjacent units' gate bars, local-interconnect straps and metal1 pads must keep their spacings. With one-finger units this needs a length of at least 0.22 µm on SKY130 (the strap spacing, li.3), and a shorter length is refused with the rule's name. The subcircuit lists one device a side and the dummies of each row end as for the MOS row, and on one row the middle dummy with both diffusions on `s` and its gate on `b`.

## Current mirror

Two reference units sit in the middle of the row with `ratio` output units on each side (`out`×r, `ref`, `ref`, `out`×r), so the reference is centred and the pattern is symmetric. Each unit has `fingers` fingers, which must be even so that every unit starts and ends on a shared source column. The reference is diode-connected inside the cell by a metal2 strap right of the row from the gate bus to the reference bus.

| Parameter | Meaning |
|---|---|
| `type`, `width`, `length`, `dummies`, `top` | as for the MOS row |
| `fingers` | fingers per unit, even |
| `ratio` | output units per reference unit, 1 to 8 |

| Port | Net |
|---|---|
| `ref` | reference input: drain and gate of the reference units |
| `out` | output drain |
| `s` | common source |
| `b` | guard ring |

## Guard ring

A closed ring of tap with a band of contacts, local interconnect (where the kit has it), contacts to metal1 and metal1 on each side. The band holds as many rows of contacts as the ring width allows. Where a kit widens the space of large contact arrays and the rows exceed its threshold (SG13G2: more than 4 × 4 contacts, Cnt.b1), every contact of the ring takes the wider space, since the corner squares and the runs beside them form one large array. The cuts of each band lie in its middle, placed from the band's lower or left edge and snapped down to the grid, so for a ring width of an odd grid count they sit half a grid step below or left of the middle. The left and right runs are measured from the drawn bottom and top bands, which keeps them a full cut space from both ends in that case too. The bottom and top bands span the corners. Each of them has a square of cuts at both ends, 0.12 µm inside the outer edge on SKY130 (the largest end enclosure of tap, local interconnect and metal1, licon.7), so every corner carries a contact and an mcon. The rest of each side is one centred run that keeps a cut space from the corner cuts, or from the bottom and top bands on the left and right sides. A bottom or top run too short for one cut stays empty, because its two corner cuts then leave no room for a cut between them.

| Limit | SKY130 | SG13G2 | Set by |
|---|---|---|---|
| ring width | at least 0.25 µm (0.29 µm by default) | at least 0.30 µm (0.36 µm by default) | one contact and its tap enclosure on both sides (licon.5a; Cnt.c) |
| inside of the ring | at least 0.63 µm on a side | at least 0.91 µm on a side | the tap implant, 0.125 µm (nsd.5a) or 0.3 µm (pSD.i) into the hole on each side, keeps its own spacing of 0.38 µm (nsdm.1) or 0.31 µm (pSD.b) across it |
| diffusion inside a cell's ring | every point less than 15 µm from the centre of a ring contact, along x or y | less than 20 µm | latch-up (LU.2 and LU.3; LU.a and LU.b), which Magic checks on SKY130 by growing the tap contacts |

A smaller width or inside is refused with the rule's name, and so is a cell whose diffusion lies too far from the ring. The first cells to reach that distance are two-row pairs of wide fingers, whose rows sit on either side of the bus sets. A random draw found four such pairs failing Magic's check (fingers of 13 to 19 µm), and Magic passed the widths just below the refusal (a pair of 20 fingers a side at L = 1.455 µm: 11.9 µm clean, 11.91 µm failing). The refusal comes one grid step earlier than Magic, which still passes a distance of exactly 15 µm. A ring drawn around a cell keeps its inner edge clear of the content by the larger of the diffusion-to-tap, local-interconnect and metal1 spacings. A cell whose ring width is given, rather than the kit's default, carries it at the end of its name (`rw0p395` for 0.395 µm).

| Port | Net |
|---|---|
| `b` | body (metal1 of the bottom side) |

## Capacitor array

Unit MiM capacitors of one size stand on a grid in a common-centroid pattern, inside `dummies` rings of dummy units. The 1:1 pattern is AB over BA and the 1:3 pattern is BABB over BBAB (C1 on `a`, C2 on `b`). Both patterns are their own image under a half turn, so the two groups share one centroid, which a test reads from the GDS. The common node is the top plate of every unit (metal4 over the MiM layer on SKY130, joined to it by via3 inside the MiM; TopMetal1 on SG13G2, joined by Vmim), and top plates are joined by straps across every gap.

The bottom plate of each active unit grows a band on the side away from the other active row, and the upper active row is the lower one turned over, so both bands face the dummy rows. Each band holds the two buses of its row, `b` next to the MiM and `a` outside it, on the metal below the bottom plate, and a via array over the unit's own bus. The bottom plate shields both buses from the top plates. Every active unit is drawn alike. It has the same band, the same two buses under it, one strap across its band to the dummy row and straps to its neighbours, so the wiring that each group sees grows with its unit count.

Wiring that both groups share does not cancel in a 1:3 ratio. Bus `a` leaves its row to the left and bus `b` to the right, each dropping to an exit one metal lower in the outer part of the band, at one height for both, and running to a trunk beyond the dummy columns. Exits keep two bottom-plate spaces (2.4 µm) from the dummy row and trunks four (4.8 µm) from the dummy columns. In a scratch run of Magic's extraction at one space each, the comparator's 50 fF units read −0.26 % for C2 over three C1. At the spacings drawn they read −0.04 %. Neither run is committed. The 1:1 arrays are not affected, because both of their groups have the same shared wiring.

A dummy's two plates are tied together through the stack's own via between the two plate metals outside its MiM (via3 on SKY130, TopVia1 on SG13G2, never a MiM via), on a plate grown outwards, and its top plate joins the common straps, so a dummy is a shorted device on `common`. The dummy plates next to the row ends still couple to the end units' bottom plates. In the 1:3 pattern every end unit is in C2, and that coupling offsets part of the shared wiring's error, so the error depends on the unit's shape (the tall 3 × 6 µm units read +0.13 % in the same scratch run).

A dummy of an inner ring grows its plate and tie vias toward the next ring out. The top metal over those vias reaches past its MiM by two MiM-to-via spaces, a via and the via's enclosure (2.04 µm on SG13G2), so on SG13G2 it would end 0.88 µm from the outer dummy's top plate, on both sides of the strap between them, where TM1.b asks for 1.64 µm. Where that gap is below the top metal's space, the tie metal is drawn on across the gap to the outer plate, as wide as the unit. SKY130 keeps 1.37 µm there against met4's 0.3 µm, so its arrays are drawn as before, which a test holds against digests taken before the change. The narrowest top-metal space of every array is then one column gap less any tie-metal overhang, 1.8 µm on SG13G2 and 1.35 µm on SKY130. The case `tests/cases/cap_rings_sg13g2.json` holds 14 SG13G2 arrays of two and three rings (units from 1.7 µm to 12.855 µm, both patterns). All 14 failed TM1.b in the sign-off's DRC before the change (32 to 176 markers a cell), and all 14 pass DRC, LVS and the LEF check after it. Both runs were made outside CI, before the change by `python -m jarlay.draw --case` with the sign-off's DRC alone, after it by `make case KIT=sg13g2`.

| Parameter | Meaning |
|---|---|
| `width`, `length` | unit MiM size, at least 1 µm on SKY130 (capm.1) and room for one via inside its enclosure (0.48 µm, capm.4); at least 1.64 µm on SG13G2, since the top plate is drawn the size of the MiM and TopMetal1 is at least that wide (TM1.a) |
| `pattern` | `1:1` or `1:3` |
| `dummies` | rings of dummy units, at least 1 |

| Port | Net |
|---|---|
| `common` | top plates (metal4 on SKY130, TopMetal1 on SG13G2, on the lower left dummy) |
| `a` | bottom plates of group A (Cs, or C1), two metals below the bottom plate (metal1 on SKY130, Metal3 on SG13G2) at the foot of the left trunk |
| `b` | bottom plates of group B (Cf, or C2), on the same metal at the foot of the right trunk |

A unit's capacitance is the kit model's own expression, 2 fF/µm² × (W + 0.15 µm)(L + 0.15 µm) on SKY130, so the MDAC's 0.5 pF Cs and Cf are two units of 11.03 µm. Magic also extracts the metal4-to-metal3 overlap over every MiM as wiring (84 aF/µm²), about 5 % of each unit, which scales with the unit count and so cancels in both ratios. On SG13G2 the expression is 1.5 fF/µm² × W × L + 0.04 fF/µm × 2(W + L) (cap_cmim), so the MDAC's units are 12.855 µm. The far bus of each band always carries `a`, and on SG13G2, whose bottom-plate space (0.6 µm, M5.f) is half of SKY130's, it couples about 0.18 fF more to the common node than the near bus: the 75 fF array reads +0.13 % for Cs over Cf at ff against the specification's ±0.2 % (the sign-off run in `.ci/run` at commit de84077). The subcircuit lists every unit as its own device, top plate first, and every dummy with both terminals on `common`. The sign-off's LVS compares a MiM's area only, so a test holds each emitted W and L to its drawn MiM.

## Resistor string

`units` strips of p+ poly (sky130_fd_pr__res_high_po on SKY130, rppd on SG13G2) stand side by side at one pitch and are joined in series at their heads: `t0` at the bottom head of the first strip, `tk` joining strips k−1 and k at the top for odd k and at the bottom for even k, and `tN` at the free head of the last. `dummies` strips of the same geometry stand at each side, with both heads tied to the guard ring by local interconnect, or by metal1 where the kit has none. Every head has the same contact slots, local interconnect, mcon array and metal1, and a two-unit string is its own mirror image about the middle tap. On SKY130 the slots start exactly at the resistor marker's edge, so Magic's extracted length equals the drawn marker length. On SG13G2 each head carries one row of square contacts, exactly 0.2 µm from the body (Rppd.c), and the body is covered by SalBlock 0.2 µm beyond the poly on both sides (Sal.c), by PolyRes as the marker, and by pSD and EXTBlock 0.18 µm beyond the poly (Rppd.b, Rppd.d). The SPICE line carries the kit's fixed bend count (`b=0`).

Each tap is a port on a square via stack just beyond its heads, centred on its strip or on the middle of a join, from metal1 up to `top`. The one-unit strings of the sweep carry the via stack sweep, each with a different top metal and cut array. A substrate guard ring surrounds the string, 0.615 µm clear of the poly, so the resistor's implant keeps its spacing to the ring's tap implant (0.38 µm plus both enclosures). The strip pitch is the width plus the poly space, widened where pads of neighbouring taps would meet.

| Parameter | Meaning |
|---|---|
| `width` | strip width, one of the kit's widths (0.35, 0.69, 1.41, 2.85 and 5.73 µm on SKY130, rpm.1b to rpm.1f, each with its own contact slot count, rpm.1g to rpm.1k; 0.5, 1 and 2 µm on SG13G2, which allows any width from 0.5 µm, Rppd.a) |
| `length` | body length between the heads, at least 0.51 µm on SKY130 (Magic reads 80 nm of each end as terminal and holds the rest to the narrowest width) and 0.5 µm on SG13G2 |
| `units` | strips in series, at least 1 |
| `dummies` | dummy strips at each side, at least 1 |
| `top` | metal of the ports, `metal2` to `metal5` |
| `pad` | side of each port's via stack, from the smallest legal stack up to 3 µm (wider metal has a wider spacing, m1.3ab) |

| Port | Net |
|---|---|
| `t0` ... `tN` | ends and joins of the string |
| `b` | guard ring, and the resistors' substrate terminal |

The designed resistance of a unit is the kit model's own expression at tt, R = 325 Ω/sq × (L + 0.247 µm)/W_eff + 345.83 Ω·µm/(W_eff + 0.1558 µm), with W_eff = W − 0.001 µm (less 0.0672 × (0.69 µm − W) below 0.69 µm). The model refers its temperature coefficient to 30 °C, so at 27 °C a string reads 0.12 to 0.15 % below the designed value. On SG13G2 the expression is 260 Ω/sq × L/(W + 0.012 µm) + 70 Ω·µm/W (rppd, both heads). The subcircuit lists one device a unit and one a dummy, with every terminal of a dummy on `b`.

## Via stack

Metal on every level from `bottom` to `top` over one rectangle, and on every cut level between them the largest centred array of cuts that keeps both metals' enclosures. The larger one-direction enclosure goes on the rectangle's longer side. Every metal must meet its minimum width and area. Where a kit widens the cut space of large arrays, the kit table's `[arrays]` entry gives the threshold and the wider space, and the array code applies it. The MOS row, the pair and the mirror use stacks for their ports: 0.5 µm pads for metal2, 0.8 µm (2 × 2 cuts) for metal3 and 1.2 µm (3 × 3 cuts) for metal4. A via stack holds no device and can't pass LVS as its own cell, so the sweep signs its stacks off on the heads of one-unit resistor strings (on SKY130 a 0.32 µm pad with one via to metal2, metal3, a 2 µm pad to metal4 and a 3 µm pad to metal5). On SG13G2 the stacks to metal5 take pads of 1.2, 2, 2.4 and 3 µm, which carry 3 × 3 vias at V1.b and 4 × 4, 5 × 5 and 6 × 6 vias at the wider space of arrays beyond 3 × 3 (V1.b1 to V4.b1, 0.29 µm) on every via level.

## Views

| View | File | Form |
|---|---|---|
| GDS | `build/KIT/gds/CELL.gds` | top cell `CELL`, origin at the lower left of the bounding box, fixed timestamp |
| SPICE | `build/KIT/spice/CELL.spice` | one `.subckt`, written from the parameters |
| LEF | `build/KIT/lef/CELL.lef` | `CLASS BLOCK`, `SIZE` equal to the bounding box, each port's metal as a PIN, all other metal under OBS |

Every port is labelled in the top cell on its metal's label datatype over a shape of that metal, with the pin shape on the pin datatype. The views of a run are written together or not at all. A bad parameter raises `ValueError` naming the parameter, the value and the rule, and `python -m jarlay.views` then exits non-zero without leaving a file. Every view is first written beside its place and moved in once all are written. An output folder that can't be created or written gives one line on stderr naming the folder and the reason (`error: can't write build/sky130/gds: Not a directory`), exit status 1, and no view. Folders that the run made are removed again. A view file gets the mode that the umask gives a new file.

## Structure check

`make structure KIT=sky130` runs `python -m jarlay.structure --kit sky130 build/sky130/gds`, which reads every built GDS with gdstk and judges its shapes against the parameters of the library sweep (`jarlay/library.py`), never against the generators' placement. The check imports nothing from `jarlay/primitives/`. A file that can't be read, a sweep cell without a GDS, a GDS of a cell outside the sweep and a check that can't run are findings. The command exits with status 1 on any finding, and with status 2 on an unknown kit or a sizing record that does not load.

| Cell | Judged |
|---|---|
| `mos`, `current_mirror`, `diff_pair` | every guard ring side (tap, cuts and conductors up to metal1), and each row's diffusion width, gate count, dummies at both ends and in the middle of a one-row pair, gate length and pitch |
| `cap_array` | unit size, and the full grid of units with the dummy ring |
| `resistor_string` | every guard ring side, strip count, size and pitch, and the dummy strip at each side |
| `ota` | each instance of the sizing record, judged as its primitive on the shapes of its reference in `ota.gds` |

On a kit with an amplifier sizing record (`designs/ota_KIT.toml`), `ota.gds` is judged as a block from the record and the GDS references, and the check then expects it in a GDS folder. The top cell `ota` must hold one reference for each `[instance.NAME]` table, to the record's `cell` and with the instance name in GDS property 61. Each instance is judged with the record's `primitive` and `params` on the shapes of the referenced cell as placed in the block, and its findings are named after it (`ota/pair: guard ring is open on the right side`). Positions and sides are given in the block's coordinates, so the right ring side of a cell placed MY is reported as its left side. A record instance without a reference, a reference without a name or with a name that the record does not hold, a reference to another cell and a reference count other than the instance count are findings too. The top cell's own shapes are not judged.

## Sizing

The residue amplifier is sized by code from the bounds of its MDAC and from gm/ID tables of each kit's core devices. Every pair, mirror and row of a block is drawn with fingers of the kit's `sizing_finger_um` (5 µm for both devices on both kits), and the tables are swept at that finger width, so they hold for every device of a block.

### Bounds

`jarlay/sizing/bounds.py` derives in sympy the closed-loop gain error of the MDAC against its loop gain A·β and solves it for the gain bound, and solves the settling of a single-pole loop within half a sampling period for the unity-gain frequency bound, as the reference thesis does ("Design of a low power analog to digital converter in a 130nm CMOS technology", section 5.3.2). The first-order settling estimate is the slewing time, ΔV/SR − τ where the loop would ask for a slope above the slew rate, plus ln(1/ε) time constants of τ = 1/(2π·β·f_u). `python -m jarlay.sizing.bounds` prints, for β = 0.5, N = 8, n = 1.5 and 10 MS/s:

| Figure | Expression | Value |
|---|---|---|
| `gain_bound` | 2^(N−n)/β | 181.02 |
| `gain_bound_db` | | 45.15 dB |
| `ugf_bound_mhz` | (N−n+1)·ln2·fs/(π·β) | 33.10 MHz |
| `tau_ns_at_60mhz` | 1/(2π·β·f_u) at 60 MHz | 5.31 ns |
| `settle_ns_at_60mhz` | ln(200)·τ, the linear part for ε = 0.5 % | 28.11 ns |

A β outside (0, 1], N not above n, or a sampling rate, unity-gain frequency, step or slew rate that is not positive raises `ValueError` naming the argument, and the command exits with status 2.

### gm/ID tables

`make gmid` runs `python -m jarlay.sizing.gmid`, which sweeps the nmos and pmos of each kit (`sky130_fd_pr__nfet_01v8` and `pfet_01v8`, `sg13_lv_nmos` and `sg13_lv_pmos`) in ngspice through spicelib. One sweep is one device at one corner and temperature (tt at 27 °C, and ss, ff, sf and fs at −40 and 125 °C). It holds a device of `fingers` × `sizing_finger_um` for every length and source-bulk voltage of the kit table's `[sizing]` grids on a shared gate and drain, and sweeps the gate at every drain step. Each sweep runs in its own folder under `build/gmid/KIT/run/` with one ngspice thread, and the sweeps are spread over the cores. The SKY130 combined library needs spicelib's compatibility mode unset, and SG13G2 decks load the PSP model with `pre_osdi` in a `.control` block. A table is written to `build/gmid/KIT/DEVICE_CORNER_TEMP.npz` (for example `nmos_ss_m40.npz`) with its kit, device, model, corner, temperature, finger width and finger count, and `build/gmid/tables.json` records the build and its time. The tables are not committed, and `make test` builds them first.

| Kit table field | Meaning |
|---|---|
| `devices.nmos.sizing_finger_um`, `devices.pmos.sizing_finger_um` | finger width of every device of a block, within the device's minimum width and finger cap |
| `devices.*.op_device`, `op_vars` | the model's instance path and the names of its ID, gm, gds, VDSAT, Cgg and VTH |
| `devices.*.op_caps` | the op quantities summed into the gate, gate-drain and drain-bulk capacitances (on SKY130 `cgg`, `cgso` and `cgdo`; `cgd` and `cgdo`; `capbd`) |
| `sizing.section` | the model library's section of a corner |
| `sizing.osdi` | compiled models loaded before the netlist |
| `sizing.fingers`, `lengths_um`, `vsb_v`, `vgs_step_v`, `vds_step_v` | the sweep's device and grids |

`gmid.load(kit, device, corner, temp)` returns a `Table`. `Table.at(length_um, gm_id, vds, vsb, finger_um=...)` and `Table.at_density(length_um, id_w, vds, vsb, finger_um=...)` give ID/W, gm/ID, gm/gds, fT, VGS, VDSAT and VTH (magnitudes, in A/µm, 1/V, Hz and V), and the gate, gate-drain and drain-bulk capacitances per micrometre of width (`cgate_w`, `cgd_w` and `cdb_w`, in F/µm). The gate capacitance holds both overlaps, which the model's Cgg behind fT leaves out. At each grid node the lookup runs along the falling branch of the gate sweep, from the last rise of gm/ID to the top of the sweep, with PCHIP interpolation (scipy), and it blends the nodes linearly in the logarithm of length and in VSB and VDS. A finger width other than the swept one, a length, VDS or VSB outside the grid, and a gm/ID or ID/W outside the falling branch raise `GmidError` naming the quantity. A missing, unreadable or incomplete table, or one swept for another kit, device, corner or temperature, fails the same way. The plots and reference figures are in the gm/ID datasheet, drawn by `make gmid-plots`.

Two properties of the models limit the lookup. The SKY130 pmos has a subthreshold hump, so its lookup serves only the falling branch above the hump, which at 0.15 µm leaves only moderate and strong inversion, and at 0.15 µm and a high VDS it already conducts at VGS = 0. The SG13G2 model's current density depends on the finger width (two fingers of 10 µm carry more than 5 % more current than the tables' four of 5 µm at the same bias), so the tables hold only at `sizing_finger_um`.

### Gain study

`make gain-study` writes the gain study (`doc/sizing/gain_study.md`). For each kit it chooses the lengths and finger counts of the input pair, the first-stage loads, the second-stage pmos and its current source at the plan's currents, keeping the design whose least stage margin over the eight corners at the low supply (ss, ff, sf and fs at −40 and 125 °C) is greatest. The non-dominant pole must stay above twice 70 MHz with 1 pF at ss and 125 °C, the pair must keep its headroom and its gate capacitance must stay at or below 0.11 pF. Each corner is then run once in ngspice as an operating point of one side of both stages built from kit devices, and the study gives both figures.

## Residue amplifier

The residue amplifier `ota` is a fully differential two-stage Miller OTA with resistor-averaged common-mode feedback, for the 1.5-bit MDAC at 10 MS/s. On SKY130 it is sized by code into a committed sizing record, and its netlist and layout are both written from that record as instances of release-1 cells. The sign-off judges every row on the extracted layout at the 17 locked corners. SG13G2 has no amplifier plan in the sizing yet, and `make sizing KIT=sg13g2` is refused.

### Ports

| Port | Function |
|---|---|
| `vdd`, `vss` | supply |
| `inp`, `inn` | inputs |
| `outp`, `outn` | outputs |
| `ibias` | bias current input |
| `vcm` | output common-mode reference |
| `cm_sense` | middle tap of the sensing string, with the common plate of its capacitors |
| `cm_gate` | gate of the CMFB pair |

`cm_sense` and `cm_gate` are separate ports so that a bench can break the common-mode loop between them, and every bench and the stage tile must join them. The subcircuit lists the ports in the order of this table.

### Topology

Every transistor is drawn with fingers of 5 µm (`sizing_finger_um`). The netlist holds one instance for each `[instance.NAME]` table of the record:

| Instance | Primitive | Cell | Function |
|---|---|---|---|
| `pair` | diff_pair | `diff_pair_n_w5_l0p5_f4_rows1_d2_m2` | input pair, gates on `inp` and `inn`, drains on the first-stage outputs `drive_p` and `drive_n`, source on `tail` |
| `long_load` | diff_pair | `diff_pair_p_w5_l1_f8_rows1_d2_m2` | first-stage loads on the fixed bias, gates on `pbias` |
| `short_load` | diff_pair | `diff_pair_p_w5_l1_f4_rows1_d2_m2` | first-stage loads driven by the CMFB, gates on its output `cmfb` |
| `second` | diff_pair | `diff_pair_p_w5_l0p3_f24_rows2_d2_m2` | second-stage pmos, gates on `drive_p` and `drive_n`, drains on `outp` and `outn` |
| `source` | diff_pair | `diff_pair_n_w5_l1_f40_rows2_d2_m2` | nmos current sources of the second stage, gates on `ibias` |
| `bias` | current_mirror | `current_mirror_n_w5_l1_f2_r2_d2_m2` | bias diode on `ibias`, and the tail source of ratio 2 on `tail` |
| `pbias_sink` | mos | `mos_n_w5_l1_f4_d2_m2` | nmos source, gate on `ibias`, that feeds the pmos bias diode |
| `pbias` | mos | `mos_p_w5_l1_f16_d2_m2` | pmos diode that sets `pbias` |
| `cmfb_tail` | mos | `mos_n_w5_l1_f4_d2_m2` | tail source of the CMFB pair, gate on `ibias` |
| `cmfb_pair` | diff_pair | `diff_pair_n_w5_l0p5_f4_rows1_d2_m2` | CMFB pair, gates on `cm_gate` and `vcm`, drains on `cmfb` and `cmfb_ref` |
| `cmfb_load` | diff_pair | `diff_pair_p_w5_l1_f4_rows1_d2_m2` | diode loads of the CMFB pair on `cmfb` and `cmfb_ref` |
| `rz_p`, `rz_n` | resistor_string | `resistor_string_w1p41_l7p635_u1_d1_m2` | nulling resistors, from each first-stage output to its Miller capacitor (`zero_p`, `zero_n`) |
| `cc_p`, `cc_n` | cap_array | `cap_array_1to1_w8p065_l8p065_d1` | Miller capacitors, common plate on the nulling resistor and both groups on the output |
| `sense` | resistor_string | `resistor_string_w0p69_l20_u40_d1_m2` | sensing string from `outp` to `outn`, middle tap `t20` on `cm_sense` |
| `sense_cap` | cap_array | `cap_array_1to1_w5p975_l5p975_d1` | 1:1 capacitors across the two halves of the string, common plate on `cm_sense` |

Each first-stage load is split into a part on a fixed bias (`long_load`) and a part that the CMFB drives (`short_load`), and the two parts carry equal currents. In this record both parts are 1 µm long, and the driven part has half the width of the other. The CMFB pair compares the string's middle tap with `vcm`, and its drain on `cmfb` drives the short loads. A Miller capacitor has both of its groups on the output, so its four units are in parallel. The loads and current sources of both sides are pair cells with both gates on one net, so the two sides share one centroid. The resistors' substrate terminals and guard rings are on `vss`.

### Sizing record

`make sizing KIT=sky130` runs `python -m jarlay.sizing.ota --kit sky130` on the gm/ID tables of `make gmid`. It writes the sizing record `designs/ota_sky130.toml` and the bench stimulus `designs/ota_sky130.param`, which holds `vcm_in` and `ibias` as `.param` lines for the benches. Both files are generated and committed, and `test_record_is_a_fresh_run` holds them to a new run. Missing tables, an unknown kit or a kit without an amplifier plan give one line on stderr and exit status 1, and no file is written.

| Table | Contents |
|---|---|
| `[amplifier]` | supply, bias current, `vcm_in` and its window, branch currents, Cc, Rz and the sensing network |
| `[instance.NAME]` | primitive, cell name, parameters and nets of one instance of the netlist |
| `[device.ROLE]` | size of one transistor (or one side of a pair) and its operating point at tt, 27 °C from the tables |
| `[prediction.POINT]` | the model's figures at one point: stage gains, DC gain, f_u, phase margin, second pole and zero, slew rate, β, first-order settling time, supply current, tail voltage, the pair's VDS and the first-stage output level |

The record's `[amplifier]` table gives:

| Field | Value | Meaning |
|---|---|---|
| `vdd` | 1.8 V | nominal supply |
| `ibias_ua` | 20 µA | current into `ibias` |
| `vcm_in` | 1.0 V | input common-mode reference of every bench |
| `vcm_in_low`, `vcm_in_high` | 0.9014 V, 1.0914 V | the window of `vcm_in` |
| `vcm_in_place` | 0.51905 | place of `vcm_in` in its window, 0 at the low end |
| `tail_ua` | 40 µA | tail of the input pair |
| `second_ua` | 200 µA | each side of the second stage |
| `cmfb_ua` | 20 µA | tail of the CMFB pair |
| `pbias_ua` | 20 µA | pmos bias branch |
| `long_load_ua`, `short_load_ua` | 10 µA, 10 µA | long and short load of each side |
| `cc_ff` | 539.89 fF | Miller capacitor of each side |
| `rz_ohm` | 2039.1 Ω | nulling resistor of each side |
| `sense_kohm` | 199.2 kΩ | each half of the sensing string |
| `sense_cap_ff` | 150.06 fF | each group of the sensing capacitors |

The record's `[device.ROLE]` tables give these sizes and currents (width and fingers of one side for a pair cell):

| Role | Instance | W (µm) | L (µm) | Fingers | ID (µA) |
|---|---|---|---|---|---|
| `pair` | `pair` | 20 | 0.5 | 4 | 20 |
| `long_load` | `long_load` | 40 | 1 | 8 | 10 |
| `short_load` | `short_load` | 20 | 1 | 4 | 10 |
| `second` | `second` | 120 | 0.3 | 24 | 200 |
| `source` | `source` | 200 | 1 | 40 | 200 |
| `bias` | `bias` | 20 | 1 | 4 | 20 |
| `tail` | `bias` | 40 | 1 | 8 | 40 |
| `pbias_sink` | `pbias_sink` | 20 | 1 | 4 | 20 |
| `pbias` | `pbias` | 80 | 1 | 16 | 20 |
| `cmfb_tail` | `cmfb_tail` | 20 | 1 | 4 | 20 |
| `cmfb_pair` | `cmfb_pair` | 20 | 0.5 | 4 | 10 |
| `cmfb_load` | `cmfb_load` | 20 | 1 | 4 | 10 |

The sizing works at nine points: tt at 27 °C and 1.8 V, and ss, ff, sf and fs at −40 and 125 °C at the low supply (1.71 V). Each device is looked up in that point's gm/ID table by its current density and its terminal voltages, at the kit's `sizing_finger_um`, which is the finger width of the sweep and of every drawn device. A diode's VDS is iterated until it equals its VGS, and the tail voltage until the pair's VGS and the tail add up to `vcm_in`.

The bias current sets a current per finger in the nmos bias devices (5 µA at L = 1 µm). The tail, the second stage's current sources, the CMFB tail and the pmos bias sink are whole finger counts of it, so the second stage carries 200 µA a side. The short load carries half of each side's current at the CMFB diode's density. The length and finger count of the second-stage pmos are searched (0.3, 0.4 and 0.5 µm, 24 to 80 fingers a side in steps of 4), and for each the sizing finds the sensing resistance, the `vcm_in` window, Cc and Rz:

- The sensing resistors are at least 10 times the second stage's output resistance at its worst point, in whole strips of 0.69 × 20 µm, and the string holds twice as many strips.
- Cc is tried from 0.30 to 1.18 pF in steps of 40 fF, each as a 1:1 array of four square units on the grid. Rz is tried at 0.6 to 2.0 times (1 + (C1 + CL)/Cc)/gm2 at tt, as one 1.41 µm strip whose length is on the grid.
- A candidate is kept only if every point gives at least 66 MHz and 63° with the zero of Rz and Cc above the crossover, because a zero below it leaves a slow doublet in the step. Of those, the sizing keeps the one whose worse ratio to these aims (least f_u over 66 MHz or least phase margin over 63°) is highest.

Cc, Rz and the sensing network are valued by the kit models' expressions at tt. The sensing capacitors are a 1:1 array of four units nearest to 150 fF a group.

The loop figures come from the nodal equations of the differential half circuit, solved from 1 kHz to 10 GHz at three nodes: the first-stage output, the node between Rz and Cc, and the output. The DC gain (at 1 kHz), f_u and phase margin are read from that response, and the second pole and the zero are given in closed form beside them. The capacitances come from the tables' `cgate_w`, `cgd_w` and `cdb_w`, which hold the overlaps and drain junctions that the model's Cgg leaves out:

| Node | Conductance | Capacitance |
|---|---|---|
| first-stage output (C1) | gds of the pair and both loads | gate of the second stage less its gate-drain part, gate-drain and drain-bulk of the pair and both loads |
| first-stage output to output | | gate-drain of the second stage, beside Cc |
| output (CL) | gds of the second stage and its source, and one sensing resistor | the `ac` bench's 1 pF, one group of the sensing capacitors, drain-bulk of the second stage and of its source, gate-drain of the source |

The first-order settling estimate takes β as 0.5 pF over the sum of 1 pF and the pair's gate capacitance, and the slew rate as the lesser of I_tail/(Cc + Cgd2) and 2·I2/CL, where Cgd2 and I2 are the second stage's gate-drain capacitance and current.

The `vcm_in` window runs from the least input common mode that leaves 0.15 V on the tail to the largest that leaves the pair's VDSAT and 0.1 V across it. The pair's drains sit at the supply less the second stage's VSG. Each end is taken at its worst point, and `vcm_in` is the middle of the window rounded to 10 mV.

A design whose prediction misses `dc_gain`, `unity_gain_frequency`, `phase_margin`, `settling_time` or `supply_current` at any point is refused, and so is one below 27 dB in the first stage or 26 dB in the second. One whose second-stage devices leave less than 0.25 V between their VDSAT and half the supply is refused for `output_range`. The error names the row and the point.

### Netlist

`make views KIT=sky130` also runs `python -m jarlay.blocks.ota --kit sky130 --out build`, which reads the record and writes `build/sky130/spice/ota.spice`. The file holds the subcircuit `ota`, with one `X` line for each instance of the record, and then the subcircuit of each cell once, written by its primitive from the record's parameters. No element of the block is ideal. The record is refused when it is missing or does not parse, when its kit is another, when `vcm_in` or `ibias_ua` is not a number, when an instance names an unknown primitive, a cell that its parameters do not give or nets that are not its cell's ports, when the primitive refuses a parameter, and when a port of `ota` is left unconnected. The error names the instance and the field, the exit status is 1, and no file is written. The same command draws the layout and writes `build/sky130/gds/ota.gds` and `build/sky130/lef/ota.lef` (see Layout), and all three views are written or none.

### Layout

The layout is drawn from the record and the cells that the netlist is written from. Every instance is placed as a reference to its release-1 cell, with its instance name in GDS property 61, and the top cell holds routing alone: metal3 columns and metal4 rows on the kit's tracks, the vias between them and down to the cells' metal2 buses, and the via stacks of the ring ties and of the capacitor arrays' trunks. The tracks are data of the kit table (`[tracks]`): on both kits a pitch of 0.8 µm, signal wires of 0.4 µm and supply wires of 1.2 µm. The vertical axis x = 0 lies on a track, and the cells of the centre column are centred on it.

| Row, from the top | Instances |
|---|---|
| 1 | `pbias` |
| 2 | `long_load` |
| 3 | `short_load` |
| 4 | `rz_p`, `second`, `rz_n`, with `cc_p` and `cc_n` outside the supply trunks beside rows 1 to 4 |
| 5 | `pair` |
| 6 | `bias` |
| 7 | `source` |
| 8 | `sense`, `cmfb_load` over `pbias_sink`, `cmfb_pair` over `cmfb_tail`, `sense_cap` |

Each cell keeps its own guard ring. Between the rows lie channels for metal4 rows, and each cell is placed so that the strap over its ring's top band lies on a track. The nulling resistors are turned so that t0 faces the first-stage outputs above and t1 the Miller capacitors' common plates below. The capacitor arrays are turned so that their common plates face the centre, and the sensing string and its capacitors so that their taps and common plate face the channel above the bottom row. No signal wire crosses a capacitor array, and the common plate is reached by a metal4 stub at the array's edge.

The two halves' signals (the first-stage outputs, the outputs, the Miller nodes and the inputs) are drawn by one piece of code for each side, with x mirrored. The one-row pairs carry `da` and `db` on buses at different heights, so a column into such a cell lands on its own net's bus, and the images of the two halves differ in column length only. `test_each_wire_of_the_left_half_has_its_image` holds this. The first-stage outputs run on one column a side from the long loads down to the pair, and a metal4 jog reaches the second stage's gate join. The outputs run on one column a side through both drain buses of the second stage and of its current sources.

The supplies are drawn as trees. A trunk pair (vdd and vss, 1.2 µm) runs down each side of the second stage's current sources' gate joins. Each cell's ring is tied by one via stack at the end of its top band nearest its trunk, and a strap over that band reaches one trunk. Each source bus on a supply gets one drop, and each two-row pair one via on its source join. Only the top strap joins the two vdd trunks, and only the current sources' strap joins the two vss trunks. Magic turns every loop of a wide net into a dense resistor mesh, and with loops in the supplies one `step` run at tt took over ten minutes.

| Port | Pin |
|---|---|
| `vdd` | metal4, on the top strap over `pbias` |
| `vss` | metal3, at the foot of the left vss trunk |
| `inp`, `inn` | metal4, the left and right ends of the row under the pair |
| `ibias` | metal4, the left end of the row under the mirror |
| `outp`, `outn` | metal4, the left and right ends of the row above the bottom row |
| `cm_gate`, `vcm` | metal3, at the bottom edge under the CMFB pair |
| `cm_sense` | metal3, at the bottom edge on the axis |

The block is 142.79 × 157.36 µm (22469 µm²), over the stretch row `area` of 20000 µm². Its LEF is committed as `views/sky130/ota.lef` and held to the built one by a `[[rebuilt]]` entry, and `make layout-picture KIT=sky130` draws it. An instance whose cell does not draw stops the build with the instance named, and no view is written.

### Extraction

`make views KIT=sky130` ends with `python -m jarlay.blocks.extract --kit sky130`, which runs Magic on `build/sky130/gds/ota.gds` with `jarlay/blocks/extract.tcl` and writes `build/sky130/extracted/ota.spice`. The GDS is flattened and extracted with every labelled net's resistance network unsimplified, except the supplies, and every capacitance to the substrate and between nets. The subcircuit takes the schematic's port order, a net's pieces are named `NET__PIECE`, and the parasitics are sorted by their nodes, so that a rebuilt netlist differs only in Magic's last digit. A missing Magic, a failed run, a netlist without exactly one subcircuit, with other ports than the schematic's or with no device, fail with one line on stderr, and no file is written.

The configuration names this netlist as `extracted`, so the sign-off simulates it and checks that it matches the schematic and holds at least half of Magic's capacitance. At 96adfb8 it held 1380.3 fF of capacitors, the sign-off's own reduced netlist 1073.9 fF, and Magic's netlist with the supplies' resistance 1554.7 fF, the difference to the last being the capacitance between pieces of one supply. The outputs carry 293 fF of wiring in it against 210 fF in the sign-off's. The sign-off's own rc netlist of the block reduces Magic's 16,363 nodes to 1,919, in cliques of up to 194 resistors from 1 Ω to 2·10^13 Ω. ngspice took 35 ms a factorization on it, KLU stopped with "timestep too small", and one `step` run at tt did not end within 10 minutes. Magic's unreduced netlist ran the same `step` in 74 s with KLU. The supplies' rings and straps hold most of its resistors, and without them a `range` run at tt took 29 s instead of over 3 minutes, while `swing_vpp` moved from 2.784 to 2.793 Vpp. The configuration sets `options = "klu"` for every simulation.

### Benches

Every bench deck places `ota` on nets of its own and reads only its ports and its own sources, so that it can run on the extracted netlist and under layout faults. It includes `designs/ota_sky130.param`, takes its supply from `{vdd}`, feeds `ibias` from the supply with `{ibias}`, sets `vcm` to half the supply and loads each output with 1 pF. The inputs' common mode comes from a source of `{vcm_in}`, and DC feedback carries only the differential signal. `cm_sense` is joined to `cm_gate`, through the probe in `cmfb`. Every bench prints the supply current `idd_ma`, which falls to the bias branch's alone at a dead operating point.

| Bench | Circuit | Prints |
|---|---|---|
| `ac` | open loop, with the differential DC operating point held by a 1 GH inductor in the feedback path | `gain_db`, `ugf_mhz`, `pm_deg`, `cm_error_mv`, `idd_ma` |
| `loop` | Tian's probe in antiphase on both outputs, in the differential unity-gain loop and in the β = 0.5 loop with Cs = Cf = 0.5 pF, against an open-loop ac run | `probe_ugf_error_pct`, `probe_pm_error_deg`, `loop_pm_deg`, `idd_ma` |
| `cmfb` | common-mode loop broken by Tian's probe between `cm_sense` and `cm_gate`, differential DC held as in `ac` | `cmfb_gain_db`, `cmfb_ugf_mhz`, `cmfb_pm_deg`, `idd_ma` |
| `step` | β = 0.5 loop with Cs = Cf = 0.5 pF, the Cs bottom plates stepped from −0.5 to +0.5 V differential at 5 ns and back at 65 ns, each edge settled to 0.5 % of its own step within its 60 ns, at time steps of at most 0.2 ns | `settle_ns` (worse edge), `step_v`, `idd_ma` |
| `range` | differential unity-gain loop, its reference swept from −vdd to vdd in 40 DC points; each output's own gain is its slope against the differential input along the sweep | `swing_vpp`, `idd_ma` |
| `startup` | differential unity-gain loop, supply ramped from 0 V over 1 µs with every node started at 0 V, read at 11 µs | `cm_error_mv`, `idd_ma` |

The benches `noise` and `offset` come with the characterisation step. The configuration `signoff/ota_sky130.toml` runs the six benches on the extracted netlist at the 17 locked corners, after DRC, LVS with sizes, the sign-off's own extraction and the LEF check. Three planted faults are listed:

| Fault | Patch | Must fail | Caught |
|---|---|---|---|
| `cc_third` | the record's Miller capacitors redrawn at a third of their size (`cc_ff` = 180) | `spec:phase_margin` | yes |
| `cmfb_open_lvs` | `tests/faults/cmfb_open.patch`: the layout generator takes the body of the sensing string's unit from t5 to t6 out of the drawn cell | `lvs` | yes |
| `cmfb_open_range` | the same patch | `spec:output_range` | no, listed on `signoff/pending` |

The sign-off simulates no extracted netlist of a layout that fails LVS, so `cmfb_open_range` gets no value at any corner, and `signoff extract` refuses that layout as well. `test_an_open_sensing_string_narrows_the_range` stands in. It extracts the patched layout with the project's own flow, runs the `range` bench on it in ngspice, and needs `swing_vpp` under 1.0 Vpp while the unpatched netlist reaches 1.0 Vpp. Both faults rebuild the views with `make views KIT=sky130`, which extracts the patched layout again.

Two more decks run on the schematic only and are not benches of the sign-off. `ota_inner` reads inner nets and a device current, and the dead-point case ties the inputs to the outputs:

| Deck | Circuit | Prints |
|---|---|---|
| `benches/schematic/ota_inner.sp` | the `ac` bench's circuit | `stage1_db`, `stage2_db`, `gain_db`, `ugf_mhz`, `pm_deg`, the pair's VDS `pair_vds_v`, `tail_v`, `drive_v`, the tail current `tail_ua`, `idd_ma` |
| `tests/cases/ota_dead_point.sp` | at ss, −40 °C, 1.71 V from a `.nodeset` at 0 V, first with the inputs tied to the opposite outputs, then with the benches' own input arrangement from 0 V and from half the supply | the outputs and the supply current of each run, and the inputs of the tied one (`tied_*`, `bench_*`, `working_*`) |

### Datasheet

`make datasheet-corners KIT=sky130` runs `python -m jarlay.blocks.datasheet` and writes `doc/datasheets/ota_KIT.md` with its Bode and step plots. Each of the six benches is run by `signoff sim --schematic` at the 17 locked corners, and `ota_inner` at the same corners. Each bench's run at tt is then timed again alone, on one ngspice thread and with the sign-off's own ngspice settings (its `.spiceinit`, which selects the hsa compatibility mode), from the command that the sign-off logged for it, and set against its CPU budget:

| Bench | `ac` | `loop` | `cmfb` | `step` | `range` | `startup` |
|---|---|---|---|---|---|---|
| Budget (s) | 4 | 5 | 4 | 10 | 6 | 6 |

Where `signoff/ota_KIT.toml` names a layout, `signoff extract signoff/ota_KIT.toml ota -D own= --to build/extracted/named` first writes the sign-off's own extraction `build/extracted/named/ota.spice`, which keeps the schematic's net names, and it refuses a layout that does not match the schematic. The six benches are then run without `--schematic` at the same corners and timed the same way, on the configuration's own netlist (see Extraction). A run that `signoff sim` reports as simulated on the schematic is refused. So is a bench whose netlist at tt holds other wiring than `build/KIT/extracted/ota.spice` in the whole cell or at `outp` and `outn`, as when the GDS is rebuilt during the runs. The datasheet then gives each binding row's worst value, corner and margin on both netlists, and its value at every corner on both. It also gives the bounding box of the top cell `ota` in the GDS, read with gdstk, and the layout picture.

The wiring of a net is the sum of the netlist's capacitors from the net or any of its pieces (`NET__*`) to any other net. It is read from the sign-off's own extraction at `drive_p`, `drive_n`, `outp` and `outn`, and from the simulated netlist, which names only the ports, at `outp` and `outn`. The transistors and MiM capacitors of the extracted netlist are calls of their kit models, so those capacitors are wiring alone. The wiring is set against the sizing's C1 at the first-stage outputs and CL at the outputs at tt, computed by the sizer from the gm/ID tables and the record's sizes (see the table of nodes under Sizing record). The sizer's DC gain, f_u and phase margin at tt must then agree with the record's within 0.1 %.

A row whose bench printed no value at a locked corner, or a value that is not a finite number, fails with the row, the netlist and the corner named. A failed extraction or simulation, a netlist without the subcircuit `ota` or without one of the four nets, a net with no capacitor, and a value that can't be read fail the same way. Every error gives one line on stderr and exit status 1, and no file is written.

`make layout-picture KIT=sky130` runs `python -m jarlay.blocks.picture` and draws `build/KIT/gds/ota.gds` as `doc/datasheets/ota_KIT_layout.png`, 1600 pixels wide. The top cell is flattened, and diffusion, poly, local interconnect, each metal and the MiM are drawn in their own colours with some transparency, on axes in µm. The labels of the top cell are printed at their points. The PNG's comment names the command, the commit and the GDS. A missing or unreadable GDS, and one without the named top cell (`--cell`, by default `ota`), give one line on stderr and exit status 1, and no PNG is written. The datasheet draws the same picture of the layout that it extracts.
