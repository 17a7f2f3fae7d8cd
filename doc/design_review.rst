Design review
=============

The review of the plan found nine failing cases (DR1 to DR9), and a second reading of the plan and the
specification added five more (R2-1 to R2-5). A fresh review of the first cells, the isolated switch and the
stacked pair with their own LVS, added R3-1 to R3-8. The review of the changed plan added R4-1 to R4-5, and a
fresh review of the sizing, which moved the plan's numbers, added R5-1 to R5-8, and a fresh review of the block's
schematics and power bench added R6-1 to R6-5. A mutation audit of the own measurement and LVS added R8-1 to
R8-4, and a first run of the project as a new user, on a fresh clone with an empty HOME, added R9-1 to R9-6.
Building the am bench and its study added R10-1 to R10-3, from their own runs (``doc/am.rst``); no separate
reviewer read them. A mutation probe of the am measurement after it landed added R11-1 to R11-6, and a second probe of our own added R11-7. The choke's whole model and the choke study answer rows BR2 and CR1 to CR5 of the plan's design review, and their runs added R12-1 to R12-3. A fresh review of that work added R13-1 to R13-5, with its own runs and an assumed temperature coefficient of the metal. Rows R7-1 to R7-5 come from the reviewer who was given the plan's three later steps (the acceleration study, the driver layout and pa_core's layout), and the acceleration study and the benches' body nodesets answer three of them. A fresh review of the acceleration study and the sizing's changes for it added R14-1 to R14-8, from reading the code and its own short ngspice and PCell runs. Rows OR1 to OR5 are the plan's review of the operating point and the metal's temperature, and putting the metal at temperature added R15-1 and R15-2 from its own runs. R16-1 names two port rules that the documents lacked. Each row names the fix and the test or run of this project that covers it. Where the part is not built yet, the row
says so and names the step that builds it, and the rule it must follow is also on the pending list
(``signoff/pending``).

The figures in the rows come from the reviews and were not run again in this project. Those of DR1 to DR9 and
R4-1 to R4-5 are the plan reviewers' own, from reading with small ngspice and KLayout runs and, in R4-1, two
filament sums over coaxial rings (Design review of the class_e_pa plan). Those of R5-1 to R5-8 are the
sizing reviewer's own probes on the sizing bench of commit 1e6bdde, and the sizing's present figures are in
``doc/sizing.rst``. Those of R6-1 to R6-5 are the block reviewer's own runs of the power bench of commit
a397172, and the bench's present figures are in ``doc/power.rst``. Those of R2-1 to R2-5 are hand
arithmetic on the plan, with nothing simulated. Those of R3-1 to R3-8 are hand calculations on the switch
layout as drawn from commit 36df5e5 to 533684c, and the 0.26 ohm of R3-3 is the hand calculation in
``doc/isolated_switch.rst``. Those of R8-1 to R8-3 are the audit's own counts on the tests of commit 2a5d8bf,
one small change to the product at a time followed by that module's tests. The same changes were made again
on the tests that these rows name, and each now fails at least one of them. Those of R11-1 to R11-6 come from a
probe made after the am bench landed, one change at a time to a copy of ``aquastack/measure.py`` or
``aquastack/description.py`` followed by ``tests/test_am.py`` and ``tests/test_measure.py``. The same six changes
were made again on commit ca6690c, and each now fails a test that its row names. R11-7 is the count of our own
probe of the same four functions of the measurement, 76 changes on a copy of commit ca6690c. Those of R9-1 to R9-6 were seen on
a clean clone of commit 2a5d8bf (``make`` in 5 min 13 s, ``make test`` in 6 min 28 s, both passing), except the
crashes on a name given as a list and on a switch given as a string in R9-3, which the new tests of the
description found.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - The choke PCell's leads and crossover are on TopMetal1, so a TopMetal1 ring moved down from the
       same PCell shorts d to int and vdd_main to mid, or breaks TM1.b.
     - blocks the block
     - The choke stays the kit's PCell; the intermediary winding is our own TopMetal1 octagon that dives
       to Metal5 through TopVia1 under the choke's TopMetal1.
     - Not built yet (stacked_transformer, with its clearance check and DRC).
   * - DR2
     - K lines name inductors inside transformer cells that the flat extraction does not have, so every
       row errors after extraction; winding capacitance could be counted twice.
     - blocks the block
     - The four windings are instances of class_e_pa itself; K lines in the benches, winding capacitance
       in the extracted netlist only.
     - ``tests/test_netlist.py::test_class_e_pa_wires_the_windings_directly``;
       ``tests/test_benches.py::test_every_k_line_names_a_winding_of_the_schematic`` (the schematic view; the
       extracted view waits for the own extraction); signoff's power bench on the schematic. The AC readback
       of k waits for the transformer bench.
   * - DR3
     - With the top switch's isolation well on vg_top, its body is a capacitive divider and M2 sees about
       3.0 V from drain to body.
     - blocks the block
     - The top switch's well is tied to its own source, int; the bottom switch's well to vg_top. The
       isolbox is in the schematic.
     - ``tests/test_netlist.py`` (stacked pair wells), ``make own-lvs`` (each NWell ring traced to int and
       vg_top), ``tests/test_lvs.py`` (swapped wells and a cut well route are caught). power.stress_v on the
       schematic, body terminals included: 2.243 V worst at fast_cold (``doc/power.rst``).
   * - DR4
     - vdd_drv has no on-chip decoupling behind its 1 nH bond wire, so M1's gate droops or rings.
     - misses a row
     - At least 25 pF of cmim on vdd_drv with 6 ohm in series with half of it; vdd_main and vg_top the
       same way.
     - pa_core's schematic holds the three decoupling groups with the rsil; the power bench prints
       vdd_drv_min_v (1.00 V at start-up, 1.15 V or more in steady state, ``doc/power.rst``);
       ``tests/test_driver.py`` runs the driver into both bottom switches. The cmim_array cells wait for
       their own step.
   * - DR5
     - A fault patched into one view only makes the extraction differ from the schematic, so signoff
       errors instead of catching it.
     - weakens verification
     - One design description (``designs/class_e_pa.toml``) drives schematic and layout. The layout-only
       fault built so far is a patch of the layout generator, caught by LVS. The two spec faults are patches
       of the description, whose build writes the schematics and the bench again.
     - ``[[fault]] body_resistor_bypassed``, ``bottom_switch_quarter_width`` and
       ``intermediary_winding_shorted_headroom`` in ``signoff/class_e_pa.toml``.
   * - DR6
     - A quarter-width bottom switch may leave drain efficiency above 30 %, so that fault is not caught.
     - weakens verification
     - Show the faulted efficiency at three corners first, and add a tighter own row if needed.
     - The sizing (``make sizing``) puts M1 at a quarter width at the three corners, in the class-E model
       and on the sizing bench, and ``doc/sizing.rst`` gives both columns. On the bench the fault leaves
       31.6 % at fast_cold. On the power bench it leaves 26.7, 20.3 and 29.97 % at typical, slow_hot and
       fast_cold, under 30 % at every corner, so the specification's row catches it and no own row is added
       (``[[fault]] bottom_switch_quarter_width``, ``doc/power.rst``).
   * - DR7
     - The second harmonic is common mode on both loads, cancels in the differential FFT but burns power;
       pout_check reads 6 to 18 %.
     - misses a row
     - pout_check compares each load's v times i with its FFT power over all harmonics, common mode
       included; the class-E is sized against the real package network.
     - The sizing solves the class-E stage on the package network (``tests/test_classe.py`` checks the
       solver against Sokal's high-Q case and against its own energy balance) and compares the stage with
       a 4.8 GHz trap; ``doc/sizing.rst`` gives the harmonic loss and the outcome. power.pout_check_pct and
       power.cm_harmonic_dbm on the schematic (``doc/power.rst``); ``tests/test_measure.py`` (a hand-made
       common-mode second harmonic, and a load current 5 % off).
   * - DR8
     - With Li = 0.6 nH, M2 takes 55 % of the drain peak and fails for k below about 0.65, while CI runs
       only k = 0.7.
     - misses a row
     - Li is taken from the drawn winding (R4-1), and the drain peak is set from the worst k of 0.6 to 0.8;
       own rows at k = 0.6 and 0.8.
     - ``tests/test_sizing.py::test_both_shares_times_the_peak_stay_under_the_limit`` at k = 0.6 and 0.8;
       the own rows stress_k_span, pout_k_span and drain_efficiency_k_span at typical and fast_cold.
   * - DR9
     - A start with one M1 gate high overstresses M1 at the first edge, and stress over the last cycles
       hides it.
     - weakens verification
     - The driver's enable holds both M1 gates low; every bench starts idle; stress over the whole
       transient.
     - ``tests/test_driver.py`` (en low holds both gates low); the power bench starts idle and takes
       stress over the whole run; ``tests/test_benches.py::test_static_drive_start_overstresses`` (4.02 V
       at typical).
   * - R2-1
     - No check covers the winding direction, so a transformer drawn with its windings in opposite senses
       passes every row while M2 sees the whole drain peak on silicon.
     - blocks the block
     - The winding check derives each winding's direction from la to lb and compares the pair with the K
       line's sign; a planted reversed winding.
     - Not built yet (winding check).
   * - R2-2
     - en is not timed to the carrier, so the first M1 pulse can last up to a half-cycle (about 182 mA in
       a 1.6 nH choke at 1.4 V) and the first drain peak can exceed the steady one.
     - misses a row
     - Run the start-up with en at eight or more phases of a carrier period at every corner and report the
       worst as stress_v; retime en if it fails.
     - The power bench's full run and its seven start-up windows put en at eight phases at every corner
       (``doc/power.rst``); ``tests/test_benches.py::test_windows_spread_over_one_period``, and
       ``test_every_start_up_window_holds_its_peak`` runs the bench at typical and finds each window's worst
       pair after its enable and before its last period; ``tests/test_measure.py::test_worst_window_in_both_orders``.
   * - R2-3
     - k is assumed, not computed from the drawn windings; at k = 0.5 M2 takes about 62 % of a 4.2 V peak.
     - misses a row
     - Mutual inductance from the traced winding shapes by a filament sum; that k in every bench and the k
       rows spanning its uncertainty.
     - Not built yet (winding model and k rows).
   * - R2-4
     - The k rows run only at typical, while the stress budget is set at fast_cold.
     - misses a row
     - Run the k = 0.6 and 0.8 rows at fast_cold as well as typical.
     - The own k rows run at typical and fast_cold; the worst is 2.280 V at fast_cold and k = 0.6.
   * - R2-5
     - The am bench sets no number of supply steps, and two or three steps always fit a line, so a bent
       curve can pass am_range.
     - weakens verification
     - Sign-off am steps at most 1 dB of supply apart, from V_main,max until the amplitude is at least 12 dB
       below the top step's; a missing step fails the measurement.
     - The am bench has 15 steps of 0.9995 dB and reaches 14.4 to 14.6 dB of amplitude (``doc/am.rst``).
       ``tests/test_am.py``: a missing step, steps 1.001 and 1.1 dB apart, a sweep 11 and 11.99 dB deep, a
       step shorter than two groups, an unsettled range step and a garbled waveform each fail, naming the step.
   * - R3-1
     - The first switch layout collected each side's 27 mA in a 2 um strap of Metal2 and Metal3 inside the
       active area, 3.4 times the kit's 2 mA/um.
     - blocks the block
     - A Metal2 and Metal3 line per contact stripe, into 4 um trunks of Metal2 to Metal5 outside the active
       area; the description reader refuses a trunk or finger count over the limits.
     - ``tests/test_description.py`` (limits just met and just past), ``doc/isolated_switch.rst`` (hand
       calculation).
   * - R3-2
     - Via1 sat on one half of each stripe, so the last cut carried about 0.39 mA against 0.4 mA.
     - blocks the block
     - Via1 and Via2 along the whole stripe, 11 cuts at 5 um.
     - ``tests/test_layout.py`` (via areas), DRC of every cell.
   * - R3-3
     - The straps added about 1 ohm per switch, near 5 points of drain efficiency.
     - misses a row
     - The trunks bring it to about 0.26 ohm by hand calculation.
     - Not measured yet: the project's own extraction is not built.
   * - R3-4
     - The stacked pair labelled vss twice, and the guard ring reached vss through one Via1 cut.
     - weakens verification
     - One vss label on the source trunk; the guard ring tied there through a Via1 array.
     - ``tests/test_gds.py`` (labels), ``make own-lvs``.
   * - R3-5
     - The description accepted an isolation gap under 1.4 um and an rhigh under 0.5 um wide, which fail DRC.
     - cosmetic
     - The reader refuses both, and an rhigh shorter than 0.5 um.
     - ``tests/test_description.py``.
   * - R3-6
     - DRC of the other switch sizes runs only by hand.
     - weakens verification
     - The sizes of ``tests/cases/switch_sizes.toml`` are built by ``make`` and listed as cells in
       ``signoff/class_e_pa.toml``.
     - signoff's drc, and ``make own-lvs``.
   * - R3-7
     - The top switch's nBuLay sits on int and forward-biases into the substrate if int dips below about
       -0.6 V.
     - misses a row (watch)
     - The power bench must print the minimum of int.
     - power.int_min_v: -0.003 V at every corner (``doc/power.rst``).
   * - R3-8
     - The kit's deck compares W and L, not the finger count.
     - weakens verification
     - The own LVS counts the gate fingers in each nBuLay against ng.
     - ``tests/test_lvs.py::test_finger_count_is_compared``.
   * - R4-1
     - One TopMetal1 turn under the choke's outer turn reaches k near 0.74 but only 0.52 to 0.68 nH, and a
       0.75 nH winding falls to k near 0.48, so with Li chosen apart from k M2 sees about 2.6 to 2.7 V.
     - misses a row
     - Li is sized at the filament k of its drawn shape, and the top drain peak is set from the k = 0.6
       end (about 3.9 V, V_main,max near 1.4 V).
     - ``tests/test_filament.py`` checks the filament sum against Maxwell's formula for two coaxial rings
       at two spacings and against the thin ring. ``tests/test_sizing.py`` checks both switch shares times
       the drain peak at k = 0.6 and 0.8 against 2.4 V, and a peak just past it fails. The sizing takes Li
       and k of each candidate winding from its shape (``doc/sizing.rst``, Transformer). The k rows wait
       for the power bench.
   * - R4-2
     - An AM sweep that ends 12 dB below V_main,max in supply reads 9.25 dB on an output that is exactly
       linear with an offset (A = V + 0.2), which reads 12.1 dB once the sweep runs to 12 dB of amplitude.
     - misses a row
     - The steps go on, at most 1 dB of supply apart, until the amplitude is at least 12 dB below the top
       step's.
     - ``tests/test_am.py::test_offset_line_of_the_review_with_both_sweep_ends`` (9.25 and 12.1 dB) and
       ``test_offset_line_cut_in_supply_fails``; the am rows of ``signoff run`` at the three corners.
   * - R4-3
     - With signoff's lvs of stacked_pair on a 'tool:' row, a fault aimed at that item fails without the
       fault too, so it catches nothing.
     - breaks the flow
     - The body-resistor fault is a command fault that runs the own LVS.
     - ``[[fault]] body_resistor_bypassed`` in ``signoff/class_e_pa.toml`` (``make own-lvs`` must say
       ``FAIL  lvs stacked_pair``), and
       ``tests/test_lvs.py::test_fault_patch_bypassing_the_pair_body_resistors_is_caught``, which applies
       that fault's patch to a copy, builds the copy's stacked_pair and runs the own LVS on it.
   * - R4-4
     - signoff fails an analog cell whose schematic holds no device, so a guard_ring cell alone fails lvs
       on every landing.
     - breaks the flow
     - Each guard_ring case encloses a small transistor whose body is the ring's net.
     - Not written yet. The guard_ring primitive brings its signoff cases and the closure check with a
       planted open ring.
   * - R4-5
     - Eight enable phases on every power run is 168 transients, and at 39 s each with one device per
       10 um finger, simulation alone would take about 61 minutes on 2 cores.
     - breaks the flow
     - Start-up windows only at the three corners at the nominal k, each ending once the envelope settles;
       the own extraction joins the fingers of a switch that share all four nets.
     - Windows run only at the three corners at the nominal k and in the first mismatch sample (the k rows set
       ``windows = 0``, and the deck skips them for a seed over 1, R6-3). aquastack.measure
       fails a window whose envelope still rises in its last period over the steady worst pair
       (``tests/test_measure.py``), and ``tests/test_benches.py::test_every_start_up_window_holds_its_peak``
       finds every window's peak inside it. One full transient takes 11.5 s and a window 3.8 s
       (``doc/power.rst``).
       The joined fingers wait for the own extraction.
   * - R5-1
     - V_main,max was set by the shares' formula with 0.1 V of headroom, but on the sizing bench M2's drain to
       source reached 2.52 V at start-up at fast_cold and k = 0.6, 2.61 V with the capacitors at their bcs
       value, and 2.95 V with the package on the supplies and the choke's DC resistance.
     - blocks the block
     - The sizing sets V_main,max on the bench as well as by the formula: the package on vdd_main, vg_top and
       vss, the decoupling of the description, the windings' DC and skin resistance, the cmim at its corner,
       typical and fast_cold at k = 0.6 and 0.8, from the idle start and with the enable at eight phases. It
       lowers the supply until the worst pair of all those runs is at most 2.3 V, and stops when it cannot.
     - ``make sizing`` (``doc/sizing.rst``, Operating point and the start-up windows);
       ``tests/test_sizing.py::test_peak_is_set_with_the_stated_headroom``; the prediction of the pairs at
       another supply in ``tests/test_coupling_check.py`` (``test_supply_for_meets_the_target_by_hand`` and
       the scaling cases). The power bench's own start-up windows follow.
   * - R5-2
     - The inductor2 model put the 2.4 GHz resistance (2.0 ohm) in the choke's DC path (1.0 ohm at DC),
       which lowered the drain peak and hid stress.
     - misses a row
     - The model has the DC resistance in series and the skin effect's extra in parallel with an inductor
       above a twentieth of the carrier; the sizing bench does the same.
     - ``tests/test_inductor2_model.py`` (the DC readback and the corner case).
   * - R5-3
     - The sizing bench had ideal supplies and ground and no decoupling, so slow_hot read 16.0 dBm and
       36.3 % where the package gives 14.3 to 15.1 dBm and 32 to 34 %.
     - misses a row
     - The bench has the package on vdd_main, vg_top and vss, and the decoupling of the design description
       (``[decoupling]``, half of each behind the damping resistor). The trap decision is still made in the
       class-E model, without the ground bond.
     - ``make sizing`` (``doc/sizing.rst``, the corner tables). The power bench prints vdd_main_min_v and
       vss_bounce_v (0.25 to 0.31 V, ``doc/power.rst``).
   * - R5-4
     - The winding was chosen for the best bench efficiency, which improved as the winding did less; the
       stage without a winding was more efficient and shared the drain peak better.
     - misses a row
     - Candidates (two switch pairs and every winding width of the description) are scored on the bench by
       the smaller of their Pout and efficiency margins at slow_hot, each at the supply its own worst pair
       allows. The stage without a winding stays in the report as a reference. Not fixed: on this bench the
       narrowest, most lossy winding still wins and the stage without a winding is still ahead, so the
       transformer's benefit at these sizes is an open finding for the block's power bench.
     - ``tests/test_sizing.py`` (the candidate choice in either order); ``doc/sizing.rst``, Choosing the stage
       on the bench and Transformer; ``make acceleration-study`` (``doc/charging_acceleration.rst``), which
       compares the three topologies of the reference's Fig. 1 on the power bench: the conventional stack leads,
       and the coupled winding stays behind it (the README's results).
   * - R5-5
     - The shorted-winding fault failed the stress row only at the over-stressed supply of the first sizing,
       and by less near 1.0 V.
     - breaks the flow
     - The sizing runs the fault at every corner and writes its worst pair
       (``winding_shorted_stress_max_v``). Where it does not clear 2.4 V with room, the project adds its own
       tighter stress row before the fault's entry (``brief:fault_winding_shorted``).
     - ``make sizing`` (``doc/sizing.rst``, the planted faults). On the power bench at 479ce37 the fault
       reached 2.437 V at fast_cold, 0.037 V over the specification's row, so the own row stress_headroom
       holds fast_cold to 2.35 V, and the same patch was a second fault entry aimed at it
       (``[[fault]] intermediary_winding_shorted_headroom``, R6-2). Since 28bb3cf the fault reaches 2.397 V,
       under 2.4 V, and only the own row catches it (R12-2).
   * - R5-6
     - The check of equations (1) and (2) ran on the pair solved from the uncoupled run, not on the drawn
       pair, and the sizing never read whether it passed.
     - weakens verification
     - The sizing stops when the solved pair moves a winding voltage by more than 5 %, and the report gives
       the drawn pair's change against the same uncoupled run beside it. Not fixed: N differs between the
       drawn and the uncoupled stage, so the drawn pair is not the solved one.
     - ``tests/test_coupling_check.py`` at the development values; ``make sizing`` (``doc/sizing.rst``,
       Equations (1) and (2)) at the acceleration study's point, where the drawn pair's change against its
       uncoupled pair is given; ``make acceleration-study``.
   * - R5-7
     - The sizing's own checks could not fail: the share check was given a peak made from the same share,
       the k sentence was fixed text, the staleness test compared two copies of one file, and the class-E
       stage hung on the order of the winding list.
     - weakens verification
     - The bench's worst pair is checked and the sizing stops when it stays over the target; the k sentence
       is computed; CI diffs the generated files against the commit; the feed's Q comes from the choke of
       the widest winding, whatever the order.
     - ``.ci/run`` (``git diff --exit-code`` after ``make test``);
       ``tests/test_sizing.py::test_candidate_tie_goes_to_the_wider_winding_then_fewer_fingers``.
   * - R5-8
     - The DC current written for the trunks was the class-E model's 45.3 mA, where the bench draws 48 to
       58 mA a half.
     - weakens verification
     - The sizing writes the bench's worst DC current of a half over the corners and the k span, plus 10 %,
       and the trunk width that carries it.
     - ``tests/test_sizing.py::test_dc_current_covers_the_bench_with_its_margin``.
   * - R6-1
     - After steady state, en low for a short gap restarts the stage on the overshoot of vdd_main that the
       interrupted supply current leaves in its bond wire (1.40 V on chip), and a drive held for 5 periods
       while en is high leaves one M1 on. M2's drain to source reaches 2.66 V and 2.86 V at typical and up to
       3.23 V at fast_cold. The idle-start bench never sees either.
     - misses a row
     - Not fixed in the circuit. Two rules join the port table (``doc/power.rst``). en must stay low for at
       least 12 periods (5 ns) before it rises again, and en must fall before the drive stops. The ring is
       poorly damped (gaps of 9 to 18 periods still reach 2.29 to 2.40 V at fast_cold and k = 0.6), so the
       damping of the vdd_main decoupling is open for a later change of the description.
     - ``tests/cases/enable_sequence.toml`` run by ``tests/test_benches.py``: a 3-period gap and a 5-period
       held drive must exceed 2.4 V, and a 12-period gap at fast_cold and k = 0.6 must stay at or below it.
   * - R6-2
     - The shorted-winding fault is caught through the other half. The shorted turn loads choke_p, so half p's
       M2 gets safer, while half n's winding now ends on int_p and its M2 reaches 2.437 V at fast_cold, 0.037 V
       over the limit.
     - weakens verification
     - ``doc/power.rst`` says which device fails and why. The own row stress_headroom (2.35 V at fast_cold)
       catches the same patch with room, as R5-5 asked.
     - ``[[fault]] intermediary_winding_shorted_headroom``; ``doc/power.rst``, Planted faults.
   * - R6-3
     - The start-up windows also ran in the 8 mismatch samples and in both faults, 17 runs with windows where 3
       were planned, and window 0 repeated the full run's own phase.
     - breaks the flow
     - The deck runs its windows only for seed 1 (the corners and the first sample), and aquastack.measure
       reads SIGNOFF_SEED to expect none otherwise. The full run is the first phase and seven windows the rest.
       The faults still run the windows at their corners.
     - ``tests/test_measure.py::test_mismatch_samples_after_the_first_read_no_window``; the CI run time in the
       README.
   * - R6-4
     - Every window enabled on the trough of vdd_main's power-up ring (0.87 V at 4.17 ns), which settles to 1 %
       only near 21 ns, so the phases were not compared on one supply.
     - weakens verification
     - The windows start from the idle state with vdd_main settled at V_main,max (the operating point); the
       full run keeps the power-up ramp.
     - ``doc/power.rst`` (the worst window at each corner);
       ``tests/test_benches.py::test_windows_spread_over_one_period``.
   * - R6-5
     - No figure gave the passives' peak voltages, which the specification wants reported. The shunt cmim and
       the choke see up to 4.05 V to vss at fast_cold.
     - weakens verification
     - aquastack.measure prints cmim_peak_v (across any cap_cmim) and winding_substrate_peak_v (either end of
       any winding to its substrate terminal) over the full run and the windows. The comparison with the kit's
       ratings waits for the datasheet.
     - ``tests/test_measure.py::test_passive_peaks_by_hand``; ``doc/power.rst``.
   * - R8-1
     - The measurement's tests used steady waveforms only (constant supplies, vss at 0, identical halves,
       every enable at 0), and 21 of 26 changes to aquastack.measure passed them. Among them were a dropped
       gate-to-source, gate-to-body or source-to-body pair (a 2.9 V gate-to-body case read 2.3 V), a NaN
       that silently dropped a device, supplies averaged from the start of the run, and the falling-envelope
       rule of the windows reading the time before the enable.
     - weakens verification
     - The tests write start-up waveforms (supplies that sag and recover, vss bouncing both ways, unequal
       halves over DC, loads that ramp up, a decaying envelope, a settling group over half the FFT periods,
       windows enabled after zero), one stress case per terminal pair of each switch, and a hand value for
       every figure without a limit. Each window rule has a case just inside and just past it.
     - ``tests/test_measure.py``: ``test_each_terminal_pair_alone_over_the_limit``,
       ``test_figures_without_a_limit_by_hand``, ``test_supplies_and_efficiency_over_the_last_cycles``,
       ``test_record_must_hold_two_groups``, ``test_falling_envelope_just_inside_and_past_its_margin``,
       ``test_peak_before_the_enable_does_not_make_the_envelope_fall``.
   * - R8-2
     - The setup check let a passive of an unknown model, an empty passive list and the ground node for a
       supply current through. cmim_peak_v and winding_substrate_peak_v then vanished from the output, and
       the driver power read 0, so total efficiency equalled drain efficiency.
     - weakens verification
     - The measurement stops on each of them with the file, the key and the value, and on a device listed
       twice.
     - ``tests/test_measure.py::test_failures_print_no_figure``, which also checks the words of every error.
   * - R8-3
     - Four changes to aquastack.lvs passed its tests: no count of nBuLay regions against isolbox devices, a
       ring split over two nets accepted, several matching regions accepted, and main() exiting 0 after an
       early FAIL. The schematic reader passed over .include and every other dot card.
     - weakens verification
     - Small cells drawn by the tests for each case, and main() run with cells that pass, fail and cannot run,
       in both orders. The reader refuses every dot card but .subckt, .ends and .end, a card after .end and a
       subcircuit defined twice. A split ring and a missing ring have their own lines.
     - ``tests/test_lvs.py``: ``test_nbulay_regions_are_counted``, ``test_ring_must_be_one_net_of_the_well``,
       ``test_each_isolbox_matches_exactly_one_region``, ``test_main_fails_when_any_cell_fails``,
       ``test_other_dot_cards_are_refused``.
   * - R8-4
     - Tests that could not fail. pytest.approx also accepts an absolute error of 1e-12, so comparisons of
       henries, farads and square metres passed within 1 pH, 1 pF or 1 um2 whatever their relative tolerance
       (a 44 fF capacitance, a 0.18 um2 via area, a mutual inductance near 1e-20 H). The class-E model's
       test at the duty limit asserted nothing.
     - weakens verification
     - Those comparisons take ``abs=0``. The duty test checks the split of the period and the power balance at
       a duty of 0.1 and 0.9. A probe of our own with about 70 changes to coupled.py, filament.py and
       description.py gave tests to the survivors that were not equivalent.
     - ``tests/test_winding.py``, ``tests/test_filament.py``, ``tests/test_coupled.py``,
       ``tests/test_description.py``, ``tests/test_classe.py::test_duty_at_the_limit_is_taken``.
   * - R9-1
     - A failed step spoiled the build tree. A failed sizing had already deleted the last good runs, and a
       failed ``make layout`` deleted ``build/magic`` while the old GDS stayed in ``build/gds``, so the tree
       no longer matched itself.
     - weakens verification
     - Every step writes under ``build/stage`` and moves its folders into place only when it has succeeded.
       The benches and the inductor2 model are written aside and renamed.
     - ``tests/test_steps.py``: a garbled description, a Magic that fails and an ngspice that fails each leave
       ``build/design``, ``build/schematics``, ``build/magic`` and ``build/gds`` as they were.
   * - R9-2
     - A garbled description (a finger count of "abc") was reported only after the 5-minute sizing, and a
       deleted ``designs/class_e_pa.sizing.toml`` was never written again, because the sizing's stamp did not
       depend on it. Its error ("switch.bottom.fingers: missing") named neither the file nor the remedy.
     - misleads the user
     - The sizing checks the whole hand-written description before its first run. Its stamp depends on the
       sizing part, which is written again when missing or newer. A description with ``[sizing]`` inputs and
       no sizing part names that file and ``make sizing``.
     - ``tests/test_steps.py::test_garbled_description_stops_make_before_the_sizing_and_keeps_the_build`` and
       ``test_sizing_runs_again_when_its_part_of_the_description_is_gone_or_newer``,
       ``tests/test_description.py::test_missing_sizing_part_names_the_file_and_make_sizing``.
   * - R9-3
     - A negative finger width on the bottom switch alone was reported as "switch.top.finger_width: must equal
       the bottom switch's", the other key and no value. The description's errors named no file. A switch or
       a cell's name given as a list crashed with a TypeError, and a switch given as a string read as
       "unknown key ' '".
     - misleads the user
     - Every check names the file that holds the key, the key and the value; a merge conflict names both
       values. Names are checked as names before they are looked up.
     - ``tests/test_description.py::test_hand_part_checks_name_the_key_and_the_value``,
       ``tests/test_block.py::test_check_before_the_sizing_names_key_and_value``,
       ``tests/test_sizing.py::test_finger_widths_that_differ_are_both_named``.
   * - R9-4
     - The install check counted an ``aquastack`` installed from another checkout as found, so tests could
       run another tree's code.
     - weakens verification
     - The check also compares the imported package's folder with this checkout's and installs again when
       they differ. The README says where make installs and how a virtual environment keeps clones apart.
     - ``tests/test_steps.py::test_install_check_wants_this_checkouts_aquastack``.
   * - R9-5
     - The power figure, drawn again, labelled the first start-up window's enable (0.89 ns) as the full run's
       (4.17 ns). Both figures drew the 2.4 V stress limit across node voltages, so a 3.4 V drain seemed to
       break a limit of terminal pairs, mixed references without saying so, and labelled the axes only "V".
     - misleads the user
     - The setup carries the full run's enable and ramp. The stress limit is drawn only on panels of
       terminal-pair voltages (the largest pair of any transistor over the run, and M1's and M2's pairs over
       the last two periods), each node trace names its reference, and each axis its quantity. Both PNGs
       were drawn again and carry the commit they were drawn at.
     - ``tests/test_benches.py::test_figure_labels_the_full_runs_enable``; ``make figures``.
   * - R9-6
     - ``doc/sizing.rst`` said that the quarter-width fault needed a tighter own efficiency row, while
       ``doc/power.rst`` said that the specification's row catches it on the power bench. The README named
       neither ngspice nor any version, and CI did not check for ngspice.
     - misleads the user
     - The sizing report says what the power bench and signoff's fault run found. The README lists the tools
       with the versions that ``make versions`` prints, and ``.ci/run`` checks ngspice and prints them.
     - ``bash .ci/run``; the sizing report is compared byte for byte on every clean clone.
   * - R10-1
     - The 62-step AM study stopped at 477 ns at every corner with a time step too small. ``in_p`` fell and
       ``in_n`` rose at the same instant, but from different delays, so the two breakpoints drifted a
       rounding apart over 1144 periods; ``.option minbreak=1e-16`` did not help.
     - breaks the flow
     - ``in_n`` is the complement of ``in_p`` from the same times, in the board that the power and am benches
       share, and the staircase's corners lie a quarter period off the drive's edges.
     - ``tests/test_benches.py::test_am_corners_keep_off_the_drive_edges``; ``make am-study`` runs 62 steps
       to 30 dB at three corners.
   * - R10-2
     - On the sign-off sweep every step fits the line, so am_range reads the sweep's own 14 dB, not what the
       stage holds (19 to 23 dB on the fine sweep).
     - misleads the user
     - The sign-off sweep goes 30 dB of supply down in 31 steps, as deep as the fine sweep. The am measurement
       prints past_range_steps, the steps below the range's last one, and the own row am_range_ended holds it
       to at least 2. At e18c168 the range ends 8 to 12 steps before the sweep's end, at 18.5 to 22.1 dB.
     - ``make am-study`` at e18c168 (``doc/am.rst``); the row am_range_ended of ``signoff run`` at three
       corners.
   * - R10-3
     - AM-PM is 16 to 22 degrees over the sign-off sweep, against the stretch row's 10: the phase turns while M2
       stops turning off, about 5 dB below V_main,max.
     - misses a stretch row
     - None yet. A top gate bias that follows vdd_main, so that M2 keeps turning off, is the first thing to
       try; it was not tried.
     - The ampm row of ``signoff run`` at three corners; ``doc/am.rst``
   * - R11-1
     - The step's settling taken without its absolute value passed every test, because every synthetic step
       grew towards its end. A step still falling by more than 0.05 dB between its last two groups would pass
       as settled, and settling_db would drop it.
     - weakens verification
     - The synthetic sweep drifts either way, and the cases run both senses.
     - ``tests/test_am.py::test_range_step_settled_just_inside_and_past`` at +-0.049 and +-0.051 dB,
       ``test_unsettled_step_outside_the_range_is_the_figure`` at +-0.2 dB.
   * - R11-2
     - The settled check stopping one step short of the range passed every test, because no case had the
       range's last step alone unsettled.
     - weakens verification
     - A case with only the range's last step unsettled, where the range is the whole sweep and where it ends
       inside it, and the same drift one step past the range, which passes.
     - ``tests/test_am.py::test_last_step_of_the_range_alone_unsettled_fails``.
   * - R11-3
     - range_db taken from the top step to the sweep's last step passed every test, because in every case
       that checked range_db the range was the whole sweep.
     - weakens verification
     - A sweep exactly on a line for ten steps and halving after them, with range_db against 20 log10 of the
       top amplitude over the tenth's.
     - ``tests/test_am.py::test_range_ends_inside_the_sweep_by_hand``.
   * - R11-4
     - The step's supply averaged over the whole step passed every test, because every synthetic supply was
       flat over its hold, so the line would be fitted to the wrong supplies without a test noticing.
     - weakens verification
     - Steps listed with their ramps inside and a supply that droops by 0.2 % a period over the hold, whose
       mean over the last two groups is its level times 0.99 by hand.
     - ``tests/test_am.py::test_step_supply_is_the_mean_of_its_last_two_groups``.
   * - R11-5
     - The phase taken without the drive's reference passed every test, because every synthetic drive stayed
       on one phase grid.
     - weakens verification
     - A drive, and the output with it, delayed by up to 14 points of the grid from step to step, with the
       phase against the drive turning by 0.5 degrees a step: AM-PM 7 degrees by hand.
     - ``tests/test_am.py::test_phase_is_taken_against_each_steps_drive``.
   * - R11-6
     - ``description.quantity`` with ``match`` in place of ``fullmatch`` passed every test, so nothing showed
       that '5 um junk' or '5 um 3' must fail.
     - weakens verification
     - Both values as cases of a bad size, each failing with the key and the value named.
     - ``tests/test_description.py::test_bad_size_names_key``.
   * - R11-7
     - Our own probe of am_steps, fit_error_db, am_range and am_figures: of 76 single changes, 25 passed every
       test. Among them a file ending just short of the last step, a drive with no fundamental and a
       supply of 0 V were accepted or crashed, a depth of exactly 12 dB was refused, the top two steps were
       never checked for their distance, and am_range's ends at three and two steps were never exercised.
     - weakens verification
     - 14 cases kill 14 survivors. The other 11 change no figure or verdict for any input that the bench can
       give: ties at a limit that no floating-point ratio reaches (1 dB and 0.05 dB), a start or length
       exactly on a bound that the bench's staircase never meets, a rounding of the slope or of the settling's
       quotient, two limits of equal value, and an abs on a settling that is never negative.
     - ``tests/test_am.py``, from ``test_last_step_one_point_short_is_missing`` to
       ``test_range_step_settled_to_exactly_the_limit_by_hand``.
   * - BR2
     - The choke's model held its turns only. The kit's inductor2 PCell also draws two TopMetal1 leads, a
       TopMetal1 crossover and four TopVia2 arrays, about 0.4 ohm on top of the turns' 2.05 ohm at 2.4 GHz.
     - misses a row
     - The leads, crossovers and arrays are read from a GDS that the kit's own PCell writes under
       ``klayout -zz`` (``aquastack.design.pcell``). For 2 turns of 10 um they add 0.27 ohm of leads, 0.015 ohm
       of crossover over the TopMetal2 it replaces and 0.176 ohm of arrays at 2.4 GHz, and 23.5 pH of lead loop.
       The sizing, the sizing bench and the inductor2 model's instance values (rlead, rleadac, llead) carry
       them.
     - ``tests/test_pcell.py`` (a lead against sheet resistance by hand, the crossover against a Laplace
       solve of the drawn polygon and the arrays by their cuts at two widths, the loop against Grover);
       ``tests/test_inductor2_model.py::test_power_bench_choke_carries_the_sized_whole_instance``; ``make
       sizing``.
   * - CR1
     - The PCell raises any diameter under its minimum to that minimum and still labels the one asked for.
     - misses a row
     - The sizing draws the PCell at a 1 um diameter to read its minimum, refuses a choke under it naming the
       width, spacing and turns, and reads the drawn inner diameter of the sized choke back from the GDS.
     - ``tests/test_choke.py`` (just under the minimum refused, at it accepted, the drawn diameter read back),
       ``tests/test_pcell.py``.
   * - CR2
     - The sizing's ring under the outer turn grows with the choke, and the share sweep clamped r to 1.
     - weakens a decision
     - The choke study holds the winding at the sized point before it (``designs/choke_study.toml``), the
       share sweep fails on r over 1 naming k and r, and the study counts the PCell's keep-out against
       0.055 mm2 a choke.
     - ``tests/test_sizing.py::test_int_swinging_more_than_the_drain_fails_the_share_sweep``,
       ``tests/test_choke_study.py``; ``make choke-study`` (``doc/choke.rst``).
   * - CR3
     - The closed form takes even current across a turn.
     - weakens a decision
     - A current-distribution solve over 16 filaments a turn (``aquastack.design.crowding``) raises the turns'
       R by 1.131 at 2 turns of 10 um and 1.204 at 13 um. The sizing and the model's crowd value use it.
     - ``tests/test_crowding.py`` (8 against 16 filaments, a narrow strip near 1, a two-filament hand case).
   * - CR4
     - With a higher choke Q the quarter-width fault could clear the 30 % row at every corner.
     - breaks the flow
     - Both planted faults run at the three corners at the chosen point, in the sizing and in ``signoff run``.
       The whole choke's Q fell (7.4 to 5.0), so the faulted stage lost efficiency too: 16.8, 12.3 and
       19.5 % at typical, slow_hot and fast_cold in ``signoff run`` at 28bb3cf, and no tighter row was needed.
     - ``[[fault]] bottom_switch_quarter_width`` of ``signoff run``; ``doc/sizing.rst``, ``doc/power.rst``.
   * - CR5
     - An extraction view that kept the leads for Magic would count them twice.
     - misses a row
     - The model carries the whole instance, so the extraction view must remove every inductor2 shape; the
       row of the extraction in ``signoff/pending`` says so, and ``doc/sizing.rst`` too.
     - Not built yet: the project's own extraction (``brief:extraction``).
   * - R12-1
     - With the whole choke counted (Q 5.0, where its turns alone have 6.9) and the feed moved from 1.077 to
       0.85 nH, drain efficiency on the power bench fell by about 10 points. slow_hot holds 30.17 % against the
       row's 30 %, so the route and switch metal that the layout adds (2.7 points at 0.2 ohm a path,
       architecture, Voltage and power budget) would take it under. The loss was not split into the choke's Q,
       the feed and the winding by runs that change one of them at a time.
     - misses a row
     - None yet. The choke study found no drawable choke that keeps the powered class-E branch within the
       10 pF series filter (R12-3). The stage without the intermediary winding is 3 points ahead on the sizing
       bench, so the acceleration study decides the winding next; the margin is written in
       ``signoff/pending``.
     - The drain_efficiency row of ``signoff run`` at three corners; ``doc/power.rst``; ``doc/choke.rst``.
   * - R12-2
     - With the whole choke the shorted-winding fault reaches 2.397 V at fast_cold, 3 mV under the
       specification's 2.4 V, so the fault entry aimed at the stress row no longer caught it.
     - breaks the flow
     - That entry is removed. The same patch stays a fault entry aimed at the own row stress_headroom
       (2.35 V at fast_cold, clean 2.254 V), which it fails, as R5-5 planned. The design was not changed for
       the fault.
     - ``[[fault]] intermediary_winding_shorted_headroom`` of ``signoff run``.
   * - R12-3
     - The study tunes each candidate for exact ZVS and ZDS with a series filter of at most 10 pF
       (``sizing.series_max``). At the whole choke's Q the powered branch needs more than that once the feed
       passes about 0.9 nH, and every wider choke lands on the branch of about 1 pF, 2 to 5 dB lower. With the
       limit raised to 30 pF, ``choke_study.evaluate`` gave 2 turns of 12 um at 1.0 nH an 11.6 pF filter and
       15.38 dBm at 39.5 % at slow_hot, against 14.67 dBm at 34.4 % for the chosen choke. The chosen point also
       sits on a steep slope: its series filter moves from 6.8 to 10.8 pF when the feed's Q falls by 6 %. A
       tuning near class-E that relaxes ZDS was not tried.
     - weakens a decision
     - None yet. A series filter over 10 pF needs the cmim array of several units (the primitives issue), and
       the study then runs again at the array's limit. ``doc/choke.rst`` shows every candidate's series filter
       with its figures and says that the limit decides.
     - ``make choke-study`` (``doc/choke.rst``).
   * - R13-1
     - No model takes the metal's resistance with temperature: the inductor2 model, the sizing bench and the
       class-E model keep the typical sheet resistances at every corner, and the corners move only the kit's
       own resistors. With an assumed 3.5e-3 per K for the top aluminium, drain efficiency at slow_hot falls
       from 30.17 to 27.2 % and stress at fast_cold rises from 2.254 to 2.415 V.
     - blocks the block
     - The coefficient is the kit's own: its resistor library models the interconnect as Rparasitic with
       TC1 = 3.53e-3 per K and TC2 = 0, which the code reads from that file. The layer stack is taken at each
       corner's temperature for every resistance the project computes (skin depth and crowding solve
       included), the sizing bench and the class-E model take the windings at the corner, and the inductor2
       model heats its metal from ngspice's temperature. The sizing ran again (V_main,max 0.978 V), and
       ``signoff run`` at 0120212 reads 13.85 dBm and 23.5 % at slow_hot, both on ``signoff/pending``.
     - ``tests/test_metal_temperature.py``; ``signoff run`` (``doc/power.rst``).
   * - R13-2
     - slow_hot at k = 0.6 gives 29.66 % drain efficiency, under the 30 % row, and the own k rows of power ran
       only at typical and fast_cold.
     - misses a row
     - pout_k_span and drain_efficiency_k_span run at slow_hot too. The miss is on ``signoff/pending``.
     - The rows pout_k_span and drain_efficiency_k_span of ``signoff run``.
   * - R13-3
     - The choke study holds a 150.2 um ring of 0.547 nH at k = 0.642, which lies outside the chosen choke;
       the sizing then puts a 125.8 um ring of 0.444 nH at k = 0.626 under it. So the study's figures for the
       chosen choke (0.977 V, 14.67 dBm at slow_hot) are not the design's (1.098 V on the sizing bench).
     - misleads the user
     - ``doc/choke.rst`` says that the winding is held and gives its values; the design's figures are in
       ``doc/sizing.rst`` and ``doc/power.rst``. The acceleration study searches the winding under the chosen
       choke.
     - ``doc/choke.rst``, ``doc/sizing.rst``.
   * - R13-4
     - The choke study keeps candidates under the pout and efficiency rows (21 of 22 kept ones), and would pick
       one if none met them. A supply search that does not settle refuses the candidate instead of stopping.
     - weakens verification
     - None yet; the chosen choke meets both rows on the sizing bench, and the table gives every candidate's
       figures.
     - ``doc/choke.rst``.
   * - R13-5
     - The two leads run 2.1 um apart with opposite currents, and their proximity adds about 10 % (0.03 ohm) to
       their AC resistance, which the model leaves out.
     - misses a row
     - None yet; it is a third of the crossover's term.
     - Not covered.
   * - R7-1
     - An inductance between the vg_top decoupling and M2's gates lifts M2's gate to source at start-up: 0.1 nH
       and 0.1 ohm read 2.405 V at typical on the power bench.
     - misses a row
     - Each stacked pair gets its own vg_top cmim array beside it, with the loop through M2's gates at 0.02 nH
       or less (BR3), and the routes' inductances run in a bench variant at fast_cold with k = 0.6.
     - Not covered yet: the pa_core layout issue's route-inductance run.
   * - R7-2
     - A study that held every topology at 2.4 V, while the point was sized to 2.30 V, would hand the unchanged
       point about 0.56 dB by supply alone.
     - weakens a decision
     - The acceleration study holds every candidate at the sizing's 2.30 V, with the start-up windows at
       fast_cold and, for the coupled winding, both ends of the k span. The chosen point goes through
       ``make sizing`` again, and stress_headroom and stress_k_span run on it in CI.
     - ``tests/test_acceleration_study.py`` (2.299 V kept, 2.301 V refused; the settled supply);
       ``make acceleration-study`` (``doc/charging_acceleration.rst``); the rows stress_headroom and
       stress_k_span of ``signoff run``.
   * - R7-3
     - With 0.3 nH and 0.2 ohm added in the vdd_drv path, the operating point at fast_cold and k = 0.6 left the
       bottom bodies at -7.3 V and the top bodies at -9.3 V, and stress read 11.28 V at t = 0.
     - false failure
     - The power and am benches set a nodeset on each isolated switch's body and on int at its source's
       potential before the drive starts (0 for the bottom switches, the supply's start for the top ones), and
       the measurement fails a run whose body sits more than 0.1 V from its source at t = 0, naming the
       switch and the file. At 4199730 the perturbed case held the bodies even without the nodesets, so the
       test shows that the case passes, not that the nodesets were what mended it.
     - ``tests/test_benches.py`` (the perturbed vdd_drv route at fast_cold and k = 0.6, run in ngspice);
       ``tests/test_measure.py`` and ``tests/test_am.py`` (a body 0.101 V off fails, 0.099 V passes, also in a
       window).
   * - R7-4
     - The power bench draws 16.2 mW from vdd_drv at typical, against 12.8 mW in the sizing's model and 4 to
       8 mW in the plan.
     - misses a row
     - The driver-power row is set from the bench figure with a stated margin, and the hand check adds each
       stage's drain capacitance.
     - Not covered yet: the driver layout issue's rows and its hand-check test.
   * - R7-5
     - The 1.64 um winding's Metal5 bridges ran at 6.2 mA per um against the description's 2.0 mA per um, with
       one TopVia1 cut at each end carrying the whole current.
     - misses a rule
     - Every winding's bridges are widened and landed on enough TopVia1 cuts for its rms current within the
       rule (2.0 mA/um, 0.4 mA a cut), and their resistance is in R and Q (inductor2 ``wbridge`` and
       ``nvias``). The study sizes them from the power bench's current and refuses a winding over the rule;
       the sizing fails when its bench's current is over the rule.
     - ``tests/test_acceleration_study.py`` (a bridge and a landing just over the rule are refused);
       ``make acceleration-study``; ``make sizing`` (``doc/sizing.rst``, Transformer).
   * - R14-1
     - The uncoupled inductor's area is its octagon, not the PCell's keep-out, which is 1.6 to 2 times larger
       (0.0672 against 0.0418 mm2 for 2 nH of 6 um and 2 turns), so (b) candidates over the 0.055 mm2 share
       are kept.
     - weakens a decision
     - None in this issue; ``doc/charging_acceleration.rst`` says that (b)'s figures flatter it. (b) is the
       comparison, not the design's choice.
     - Not covered.
   * - R14-2
     - (b)'s diameter is never held to the PCell's smallest (1.5 nH of 10 um and 3 turns is drawn at 150 um, not
       84.5 um), and its model leaves out the PCell's leads, crossover, TopVia2 arrays and crowding.
     - weakens a decision
     - None in this issue, as for R14-1.
     - Not covered.
   * - R14-3
     - Widened bridges lower the winding's resistance and raise its current, so a 1.64 um turn of one turn runs
       at about 15.4 mA/um of TopMetal1, over the kit's 15 mA/um, which no check read.
     - weakens a decision
     - The winding's own TopMetal1 turn is held to 15 mA/um (the kit's technology LEF) in the study's verdict
       and in the sizing's bridge check. TopVia1 stays at the description's 0.4 mA a cut, stricter than the
       LEF's 1.4 mA, and whether the landing fits the turn is left to the stacked transformer's layout.
     - ``tests/test_acceleration_study.py`` (a turn just over 15 mA/um is refused).
   * - R14-4
     - A run that ngspice stops with a time step too small refuses its candidate like a design reason, where the
       issue asks a failed run to stop the study; four (b) candidates of 0.75 nH went this way.
     - weakens a decision
     - None; the refusals are listed with their reason in ``doc/charging_acceleration.rst``.
     - Not covered.
   * - R14-5
     - The sizing checks the bridges at the winding's fundamental rms, about 11 % under its true rms.
     - weakens verification
     - None in the sizing; the study checks the true rms on the power bench, and it sized the description's
       bridges with a 15 % margin.
     - ``make acceleration-study``.
   * - R14-6
     - The miss of equations (1) and (2) was only said, not listed.
     - weakens verification
     - The sizing writes ``coupling.equations_met``, and a test fails when it is false and
       ``signoff/pending`` holds no brief:equations_1_and_2 row.
     - ``tests/test_sizing.py``.
   * - R14-7
     - The study's document misstated its bridge margin, labelled the steady-supply column as if its fast_cold
       runs had windows, and explained (a)'s supply by an even share where start-up holds it.
     - misleads the user
     - The margin comes from the code, the column says which runs it holds, and the sentence is gone.
     - ``doc/charging_acceleration.rst``.
   * - R14-8
     - The search leaves out the 4 and 10 um windings, holds vg_top at 2.0 V and refuses a winding 0.004 under
       the k span without running it.
     - weakens a decision
     - The document states each of these, with the earlier run's figures for the wide windings.
     - ``doc/charging_acceleration.rst``.
   * - R14-9
     - The study's best coupled winding, two turns of 1.64 um under the choke's two turns, runs at 0.881 V on the
       power bench, but the sizing's shares' formula reads r = 0.996 at k = 0.64 where its bench reads 0.79, and
       holds the supply at 0.739 V, 12.3 dBm at slow_hot.
     - weakens a decision
     - The description takes the best coupled winding that the sizing sizes well, one 2 um turn under the outer
       turn (-0.65 dB on the study's bench, third of the coupled windings and second of those within the
       current rule). The formula's cap for a lossy winding of two turns is not mended.
     - A sizing run of the description with each of the two windings (the README's results).
   * - OR1
     - The plan gave the gain of a joint move of vg_top and the feed to a study candidate's share. The described
       point is held by M2 n drain to source at fast_cold and k = 0.6, and a lower vg_top alone raises M2's drain
       to source and drain to gate by about as much.
     - misleads a decision
     - None yet. The operating-point search (vg_top, supply, feed, shunt and series together on the power bench)
       is the next issue, and no margin is counted until it has run.
     - Not covered yet; the drain efficiency rows stay on ``signoff/pending``.
   * - OR2
     - The metal budget of 0.2 ohm a path was priced at 27 C with plain resistors, and the kit spreads its metal
       by res_rpara (6.7 % one sigma), which the windings' model ignores.
     - misses a row
     - Every resistance the project computes is now at the corner's temperature (R13-1). The path budget at
       125 C waits for the power cells, the parasitic resistor in the own extraction waits for the extraction,
       and the res_rpara spread waits for the Monte Carlo study; their rows on ``signoff/pending`` say so.
     - ``tests/test_metal_temperature.py``; brief:extraction and brief:monte_carlo on ``signoff/pending``.
   * - OR3
     - The restart case of the port rules (en low 12 periods at fast_cold, k = 0.6) was never held to the 2.30 V
       target by a search, and cold metal lifts start-up stress.
     - misses a row
     - None yet. The operating-point search must hold the restart case to 2.30 V and set the port rules again.
     - Not covered yet (the next issue).
   * - OR4
     - A joint search costs 6 to 13 core-minutes a point, too much for ``make sizing`` in CI.
     - breaks the flow
     - The search is to be a study target outside CI that writes its values into the description.
     - Not covered yet (the next issue).
   * - OR5
     - A top gate bias brought up after en is no soft start: while vg_top is still low, M2's drain to source
       reaches about 2.8 V.
     - misses a row
     - Nothing in the project ramps vg_top; the plan struck it.
     - The power bench's start-up windows, with vg_top at its DC value from t = 0.
   * - R15-1
     - ngspice drops an inductor whose value follows temper from every K line ("coupling to non-existent
       inductor l.xdut.xchoke_p.lw"), and a ternary that takes a parameter following temper stops the parse.
     - blocks the block
     - lw takes the skin branch's reactance at the nominal temperature, so only resistors and the skin branch's
       own inductor follow temper, and each choice of layer is made on nominal values and heated after. L at
       2.4 GHz then moves by under 0.1 % over the corners.
     - ``tests/test_metal_temperature.py`` (the model's AC run at 125 C); every power bench run, which couples
       the windings by K lines.
   * - R15-2
     - With the metal at temperature, the sizing's point gives 13.85 dBm and 23.5 % at slow_hot on the power bench,
       and fast_cold's stress rises to 2.198 V at a lower supply (0.978 V against 1.02 V).
     - misses a row
     - None here. The operating point is searched again in the next issue, as the plan asks (OR1, OR3).
     - ``signoff run`` at 0120212; the rows on ``signoff/pending``.
   * - R16-1
     - Enabled while supplies rise, or at ss and -40 C with vdd_drv a few per cent low, the stage
       oscillates, overstressing M2.
     - misleads the user
     - Port rules on en and vdd_drv.
     - None; the benches hold vdd_drv steady.
