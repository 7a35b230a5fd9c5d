Design review
=============

The plan (jarlay architecture) was reviewed once, before any design work, in
three independent passes that read only the requirements and the plan. Each
pass looked for one kind of failure (ordinary operation, limits and mode
changes, and the budgets) and worked concrete cases in ngspice with the kits'
models on stand-in sizings of the planned topology, not on the project's
design. The table lists every finding of the review (Design review of the plan)
with the case that failed, its severity, the fix made in the plan and the test
or run that covers it. No limit of the specification's table was changed. Two
changes were the plan's own: the row ``mos_current_error``, which the plan had
added, was withdrawn because it measured the kit's contact resistance (R6), and
CI runs the amplifier's rows at 17 corners while the full 45-point grid, before
and after extraction, moved to the datasheet run (R5). Findings R16 to R20 come
from the later review of the three work orders that build the SKY130 amplifier
(Design review of the plan, section Review of the SKY130 amplifier's work
orders), which worked a stand-in of the planned topology with the SKY130 models
and changed no limit either. A test or run that is not written yet is marked
with the part it comes with.

.. list-table::
   :header-rows: 1
   :widths: 4 16 28 9 25 18

   * - \#
     - Finding
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - R1
     - Dead operating point when the inputs follow the outputs
     - SKY130 with the inputs tied to the outputs (the ``ac`` bench's
       inductors, the ``offset`` loop). The ``.op`` solution has the outputs
       and the tail at 0 V at tt, 27 °C and at every −40 °C corner. After a
       1 µs supply ramp at ss, −40 °C, 1.71 V the amplifier is still dead at
       20 µs. The pair is off, the CMFB turns the loads off and nothing pulls
       the first-stage outputs down.
     - Blocks a release
     - Benches set the input common mode from their own source (``vcm_in``)
       and feed back only the differential signal. The input common-mode
       reference is chosen per kit for 0.15 V across the tail at ss, −40 °C
       and low supply (about 1.0 V on SKY130). A new binding row ``startup``
       is added. (The plan, sections Benches and Topology and budget.)
     - On SKY130 the ``startup`` row holds at the 17 corners on the extracted
       layout (``signoff run signoff/ota_sky130.toml``, −8.0 mV at worst at
       c5493f7). Every bench prints ``idd_ma``, which
       ``test_deck_reads_only_ports`` requires of each deck and
       ``test_bench_prints_every_figure`` reads at tt. The tail current comes
       from the schematic-only deck of the sizing tests (R17), and
       ``test_predictions_at_tt_meet_the_ac_bench`` holds it within 10 % of
       the record's. ``test_tied_inputs_find_the_dead_point`` runs the case
       with the inputs tied to the outputs (R20) and holds its tail current
       under 1 % of the record's. On SG13G2 these come with
       the SG13G2 amplifier.
   * - R2
     - Common-mode loop unstable without capacitors across the sensing
       resistors
     - SG13G2 with a 100 kΩ rppd sense: common-mode crossover at 31 to
       45 MHz with 22 to 32° of phase margin (SKY130 22 to 24°). The sense
       node's pole (R/2 with about 70 fF) sits at the crossover.
     - Blocks a release
     - A 1:1 cap_array across the two resistors with its common plate on the
       middle tap, sized by ``ota.py`` (150 fF gave 55 to 64°). (The plan,
       section Topology and budget.)
     - On SKY130 the ``cmfb_phase_margin`` row holds at the 17 corners on the
       extracted layout (60.3° at worst at c5493f7).
       ``test_removed_sensing_capacitors_lose_the_common_mode_margin`` writes
       the netlist from the record without ``sense_cap`` and must find
       ``cmfb_pm_deg`` under 45° at tt. On SG13G2 both come with the SG13G2
       amplifier.
   * - R3
     - Opening one CMFB resistor does not fail ``output_range`` on SKY130
     - The sensed output is pinned at the reference and the other output
       carries the whole swing. The span falls to 1.03 to 1.37 V (from 2.1 to
       2.8 V), which is still above 1.0 V.
     - Blocks a release, because the planted fault can't be caught
     - ``output_range`` is twice the narrower single-ended span over which
       each output's own gain stays within 6 dB of half the peak differential
       gain. It equals the differential span when the amplifier is balanced.
       (The plan, section Specification under Residue amplifier.)
     - On SKY130 the planted fault ``cmfb_open`` takes the body of one unit
       of the sensing string out of the layout, as two entries on one patch.
       ``cmfb_open_lvs`` is caught by ``lvs``. The sign-off simulates no
       extracted netlist of a layout that fails LVS, so ``cmfb_open_range``
       is listed as a ``tool:`` row on ``signoff/pending``, and
       ``test_an_open_sensing_string_narrows_the_range`` stands in: on the
       patched layout's own extraction ``swing_vpp`` falls under 1.0 Vpp
       (0.005 Vpp at tt) while the built layout's reaches 2.79 Vpp. On SG13G2
       the fault comes with the SG13G2 amplifier.
   * - R4
     - The ``cmfb`` bench can't break the loop
     - The sign-off simulates one flat extracted subcircuit. A deck can attach
       to an inner net but can't cut it, so no probe fits and
       ``cmfb_phase_margin`` gets no value.
     - Blocks a release
     - Ports ``cm_sense`` (middle tap of the string) and ``cm_gate`` (gate of
       the CMFB pair) are drawn apart and joined by every bench and by the
       stage tile. (The plan, section Ports.)
     - The SKY130 netlist has the ports ``cm_sense`` and ``cm_gate``
       (``test_views_write_the_block``), and the ``cmfb`` bench breaks the
       loop between them at the 17 corners on the schematic and on the
       extracted netlist. ``test_cmfb_margin_holds_after_extraction`` runs
       the ``cmfb`` bench at tt through ``signoff sim`` on both and needs them
       within 5° (69.2° on the schematic, 66.2° extracted, at c5493f7).
   * - R5
     - CI time does not close
     - 5 corners × 9 conditions gave 712 amplifier runs for both kits. With
       21 to 34 s measured for a step run and 22 to 92 s for a range sweep of
       161 to 801 points, CI needed 44 to 108 minutes on 2 cores.
     - Blocks every landing
     - CI runs 17 corners (tt, and ss, ff, sf and fs at both temperature and
       both supply extremes). The 45-point grid before and after extraction
       moves to ``make datasheet``. Each bench has a CPU budget, and ``range``
       becomes a closed-loop sweep of 40 to 60 points. (The plan, sections
       Specification, Benches and Build, tests and CI.)
     - CI wall time is watched in every closing note from this part on. The
       datasheet sets each bench's CPU time at tt on the extracted amplifier
       against its budget. Every bench is over its budget there, so the
       ``step`` window was cut to 60 ns an edge at steps of at most 0.2 ns,
       the extracted netlist keeps the supplies' capacitance and drops their
       resistance, and the configuration runs ngspice with KLU; the 17
       corners still all run.
   * - R6
     - ``mos_current_error`` at VGS = VDS = supply can't pass
     - SKY130 extraction puts 185 Ω per n-diffusion contact (585 Ω per
       p-diffusion contact) in series with the channel. The minimum nfet reads
       −6 % at tt, and 2 Ω on a W = 32 µm device reads −4.9 % at ff, against
       a limit of ±2 %.
     - Costs a respin
     - The row is withdrawn, since it measured the kit's contact resistance
       and not the layout. The MOS row is judged inside the mirror and the
       pair, where the contact resistance cancels, and is characterised in
       the datasheet. (The plan, section Sign-off.)
     - The MOS row is signed off inside the mirror by the ``mirror`` bench
       (``mirror_ratio_error``) and inside the differential pair by the
       ``pair`` bench (``pair_offset``), both on the extracted netlists at
       tt, ss and ff. ``mos_current_error`` is not in the specification. The
       datasheet's MOS table comes with the datasheets.
   * - R7
     - SG13G2 via and contact arrays break the large-array spacing rules
     - A 2 × 2 µm Metal1 to Metal2 overlap gets 5 × 5 vias at 0.22 µm
       spacing. V1.b1 to V4.b1 require 0.29 µm beyond 3 × 3 vias and Cnt.b1
       requires 0.20 µm beyond 4 × 4 contacts (flagged by
       ``sg13g2_maximal.drc``).
     - Blocks a release until mended
     - The kit table carries the threshold and the wider spacing, and the
       array code applies them. (The plan, section Geometry.)
     - The mechanism is in this part: ``cut_array`` in the via stack reads
       the ``[arrays]`` section of the kit table, and ``test_review.py``
       gives a table with a 3 × 3 threshold and checks that a larger array
       gets the wider space and a 3 × 3 array keeps its own. The SG13G2 sweep points of
       3 × 3, 4 × 4 and 5 × 5 cuts and of guard-ring corners, with their DRC
       run, come with the SG13G2 issue (release 1 on SG13G2).
   * - R8
     - gm/ID tables vary only length, but SG13G2 current density depends on
       finger width
     - An nmos at L = 0.5 µm carries 31.7, 39.2 and 48.6 µA/µm with fingers
       of 2, 10 and 40 µm. A 27 µm single-finger pmos second stage gave
       27.7 dB instead of 48.1 dB.
     - Costs a respin
     - The tables are swept at the unit finger width, which is stored with
       them. The kit table caps the finger width (about 10 µm on SG13G2), and
       every member of a pair or mirror shares one finger width. (The plan,
       sections Geometry and Sizing.)
     - The cap is in this part as ``finger_max_um`` per device in the SKY130
       kit table, and ``test_review.py`` draws a row at the cap and fails
       one 5 nm past it. The pair takes one finger width for both sides, and
       ``test_review.py`` draws a pair at the cap, checks that both sides'
       devices have the same width and finger count, and fails one 5 nm past
       it. The mirror likewise takes one finger width for all its units. The
       gm/ID tables are swept at each kit's ``sizing_finger_um`` (5 µm),
       which each table stores, and ``test_gmid.py`` checks that a lookup at
       another finger width fails and that two 10 µm fingers on SG13G2 carry
       more than 5 % more current than the tables' four of 5 µm.
       ``test_each_device_draws_its_recorded_current`` simulates each device
       of the SKY130 record alone in ngspice at tt, 27 °C and its recorded
       terminal voltages, and holds its current within 2 % and its gm within
       5 % of the record's. The same test of the SG13G2 record comes with the
       SG13G2 amplifier.
   * - R9
     - SG13G2 gain budget has no margin
     - The nmos gm/gds is 15 to 20 at L of 0.5 to 1 µm and 125 °C. Lengths
       of 0.5/1/0.5/1 µm give 46.2 dB at ss, 125 °C, 1.14 V, and 50 dB is
       reached only at 2/4/0.5/4 µm with the phase margin at 60.0°.
     - Blocks a release or costs a respin
     - A gain budget per stage at ss and ff, 125 °C and low supply (27 dB and
       26 dB). Sensing resistors are at least 10 times the second stage's
       output resistance. The first-stage loads are cascoded if two simple
       stages can't close the budget. (The plan, section Topology and
       budget.)
     - The gain study (release 2, first step) sizes both stages from the
       gm/ID tables at ss, ff, sf and fs, −40 and 125 °C and low supply,
       and confirms each corner with an ngspice operating point of the two
       stages built from kit devices. On SG13G2 simple loads reach 60.2 dB at
       the worst corner (the gain study, ``make gain-study`` at commit
       3115cbc), with the first stage 0.3 dB above its 27 dB, held
       by the input pair's own output conductance (91 % of the stage's), so
       cascoded loads would add under 1 dB. ``test_gain_study.py`` holds the
       operating point to the tables and the gains to an ac run. On SKY130
       the ``dc_gain`` and ``output_range`` rows hold at the 17 corners on the
       schematic (the ``ac`` and ``range`` benches), and
       ``test_stage_gains_at_the_cold_and_hot_corners_meet_the_record`` holds
       each stage to its budget and within 3 dB of the record at ss and ff,
       125 °C and at the four −40 °C corners, all at 1.71 V. The same runs on
       SG13G2 come with the SG13G2 amplifier.
   * - R10
     - The step bench as first written gave 0.5 V, not 1 V
     - An input step through Cs with Cs = Cf sees a gain of −1.
     - Minor
     - The bench steps the Cs bottom plates by 1 V differential in the
       β = 0.5 loop, which gives the 1 V output step with the MDAC's feedback
       factor and load. (The plan, section Benches.)
     - ``test_step_is_one_volt`` runs the ``step`` bench at tt on the SKY130
       schematic and holds the printed ``step_v`` within 2 % of 1 V. On SG13G2
       it comes with the SG13G2 amplifier.
   * - R11
     - The open-loop AC against probe comparison could not pass as written
     - It compared f\ :sub:`u` at β = 1 (104 MHz) with the crossover of the
       β = 0.5 loop (51 MHz).
     - Minor
     - The probe runs in a differential unity-gain loop and is compared with
       the open-loop AC. The margin of the β = 0.5 loop is reported
       separately (``loop_phase_margin``). (The plan, section Benches.)
     - On SKY130 the ``loop`` bench judges the stretch rows
       ``probe_ugf_error`` and ``probe_pm_error`` and reports
       ``loop_phase_margin`` at the 17 corners on the extracted layout. On
       SG13G2 all three come with the SG13G2 amplifier.
   * - R12
     - Wrong sheet resistance for res_high_po
     - The plan assumed about 2 kΩ/sq. The kit's model has 325 Ω/sq, and
       2 kΩ/sq is res_xhigh_po.
     - Minor
     - Corrected, and long CMFB resistors are drawn as folded strings. (The
       plan, section Primitives.)
     - ``test_designed_resistance_by_hand`` (325 Ω/sq and the head
       resistance, within 0.1 %) and ``test_designed_resistance_equals_the_kit_model``
       (one ngspice run of the kit's model, within 0.5 %).
   * - R13
     - ``midpoint_error`` with C-only extraction sees no wiring resistance
     - The extracted netlist holds the drawn resistor bodies and no wire
       resistance.
     - Minor
     - No fix. The row is kept because it judges the drawn bodies, which LVS
       does not compare, and the datasheet states what it does not cover.
       (The plan, section Specification of the primitives.)
     - The ``string`` bench (``midpoint_error`` and
       ``string_resistance_error``). The passives datasheet says that wiring
       resistance is not covered.
   * - R14
     - Capacitor ratio at the smallest unit is fragile
     - A 1 µm SKY130 MiM unit is 2.76 fF, so one stray wire crossing is
       already 0.2 % of a small array.
     - Minor
     - The ``caps`` bench measures the arrays at the unit sizes the blocks
       use. (The plan, section Specification of the primitives.)
     - The ``caps`` bench measures the MDAC's 250 fF units, the CMFB's 75 fF
       units and the comparator divider's 50 fF units. The 1 µm and the tall
       arrays of the sweep are drawn and checked but no bench judges them.
   * - R15
     - ``NAME:*`` rows cover nothing
     - The sign-off notes such a row and skips it, so a miss without its own
       row gives FAIL, not OPEN.
     - Minor
     - The project's copy of the open-items list gives each miss its own
       ``NAME:CHECK:ITEM`` row, and a ``NAME:*`` row only allows it. (The
       plan, section Open items.)
     - Every CI run from this part on: ``make test`` runs ``signoff run`` on
       every configuration and prints the open-items list.
   * - R16
     - The input common-mode reference has an upper bound that nothing
       checked
     - At sf, −40 °C, 1.71 V the second-stage pmos needs 1.34 V of VSG, so
       the first-stage outputs sit at 0.37 V. With ``vcm_in`` at 1.0 V the
       tail is at 0.26 V and the pair has 0.10 V across it, which leaves
       23.1 dB in the first stage and 53.6 dB in all. At 1.1 V the first stage
       falls to −0.9 dB. The window was only 0.9 to 1.0 V.
     - Costs a respin
     - ``vcm_in`` is bounded on both sides, from below by the tail at the
       cold corner with the slowest nmos and from above by the pair's VDS at
       the cold corner with the largest second-stage VSG. The gain budget per
       stage holds at every −40 °C corner as well as at 125 °C, and the gm/ID
       tables are swept at sf and fs too. (The plan, sections Topology and
       budget and Sizing.)
     - ``test_stage_gains_at_the_cold_and_hot_corners_meet_the_record`` runs
       the schematic-only deck at the four −40 °C, 1.71 V corners (and at ss
       and ff, 125 °C). It holds each stage to its budget and within 3 dB of
       the record, and the pair's VDS within 50 mV of the record's.
       ``test_gain_holds_with_vcm_in_moved`` runs the ``ac`` bench on the
       schematic at the eight −40 °C corners with ``vcm_in`` moved by −50 mV
       and by +50 mV and must find 50 dB at each. On SG13G2 both come with the
       SG13G2 amplifier.
   * - R17
     - A device current or inner net in a CI deck voids every run after
       extraction and under layout faults
     - The sign-off renumbers the devices of the extracted netlist, and under
       a layout fault it reaches only the nets labelled in the top cell. A deck
       that prints ``tail_ua`` from ``@m...[id]`` then stops with an ngspice
       error, and any error voids the run, so every bench would be void at 17
       corners and ``cmfb_open`` could not be caught.
     - Blocks a release
     - Decks that CI runs read only the amplifier's ports and their own
       sources. Every bench prints ``idd_ma``, which shows a dead point, and
       the tail current and the stage gains come from schematic runs. (The
       plan, section Benches.)
     - ``test_deck_reads_only_ports`` checks each of the six CI decks of the
       SKY130 amplifier. A deck must place one ``ota`` on nets of its own,
       read no device quantity (``@...``) and no inner net, and print
       ``idd_ma``. ``test_inner_references_are_refused`` shows that the check
       refuses a device current, an inner net and a node inside the instance.
       The tail current and the stage gains come from the schematic-only deck
       ``benches/schematic/ota_inner.sp``, which only the sizing tests run.
       Under the ``cmfb_open`` fault the sign-off simulates no extracted
       netlist at all, since that layout fails LVS, so the entry on
       ``spec:output_range`` is a ``tool:`` row and its own test runs the
       ``range`` bench, which reads only ports, on the patched extraction.
   * - R18
     - A crossing that misses a row could not be listed without failing CI
     - ``ota_sky130:spec:ROW`` is judged only at the locked corners, where the
       row passes, so such a row is stale. Any other new key breaks the lock,
       which allows the project only ``tool:`` rows.
     - Minor, because CI would turn red on the next landing
     - Locked rows ``crossings:KIT:FAMILY*`` stand until the crossings are
       run, narrowed to ``crossings:KIT:FAMILY_POINT`` for a miss that can't
       be mended yet. A mended crossing becomes a ``[[corner]]`` of the
       project's configuration. (The plan, section Open items.)
     - The locked rows ``crossings:sky130:ota*`` and ``crossings:sg13g2:ota*``
       are on ``signoff/pending``, and ``signoff lock`` passes with them. The
       amplifier's crossings, and any row narrowed for a miss, come with the
       characterisation step.
   * - R19
     - The hand checks asked for noise and offset fail on correct designs
     - An nfet of 20/0.5 µm at 20 µA gives 5.4 nV/√Hz with γ = 2/3, where
       ngspice gives 17.7 nV/√Hz at 1 MHz (flicker) and 8.7 nV/√Hz at
       100 MHz. The extracted offset σ of the devices sweep is 1.58 times the
       schematic σ (2 times on the smallest pair), so one Pelgrom figure can't
       be within 30 % of both.
     - Minor
     - Noise is compared with a second simulation (``.noise`` of the record's
       pair and load devices alone), and offset with the Pelgrom figure on the
       schematic. The ratio of extracted to schematic offset is reported
       apart.
     - The noise and offset tests come with the characterisation step.
   * - R20
     - The tied-inputs case may find the working point at tt
     - With the inputs tied to the opposite outputs, ``.op`` found the
       working point at tt (outputs at 0.90 V, tail at 0.20 V), at ss, 125 °C
       and at ff, 125 °C, and the dead point only at ss, −40 °C, 1.71 V.
     - Minor
     - The case runs at ss, −40 °C, 1.71 V, or forces the dead point with
       ``.nodeset``, and shows that only the bench's own input source leaves
       it. (The plan, section Benches.)
     - ``test_tied_inputs_find_the_dead_point`` runs
       ``tests/cases/ota_dead_point.sp`` on the SKY130 schematic at ss,
       −40 °C, 1.71 V from a ``.nodeset`` at 0 V. With the inputs tied to the
       opposite outputs, every input and output must stay below 0.1 V with
       under a quarter of the working supply current and the tail current
       under 1 % of the record's (read from the tail device, which this
       schematic-only case may do). With the benches' own
       input source, from 0 V and from half the supply, both outputs must
       reach half the supply within 50 mV at the same current within 1 %.

Not reviewed
------------

The review did not cover the LDO, the comparator pair, noise, Monte Carlo
behaviour, the reset transient of a switched MDAC, or DRC and LVS of real
drawings. The LDO gets its own design review before its issue is filed (the
plan, section LDO). The review of the SKY130 amplifier's work orders did not
cover SG13G2, the CMFB phase margin, whether ``cc_third`` is caught, CI time
(which it only estimated), or DRC and LVS of the drawn amplifier.
