Block schematic and power testbench
===================================

The block is written as three schematics, each rendered by Jinja2 from the design description
(``designs/class_e_pa.toml`` and the sizing's ``designs/class_e_pa.sizing.toml``). None of them holds an
ideal element: every instance is a kit device, a cell of our own, or the project's ``inductor2`` model of a
drawn winding.

Schematics
----------

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Cell
     - Contents
   * - driver
     - Per half, a NAND of the drive (``in_p`` or ``in_n``) and ``en``, then three inverters up to M1's gate.
       With ``en`` low the NAND output is high and the odd chain holds the gate low, which is the idle state
       every bench starts from. The stages are tapered by 3 (``sizing.driver_taper``) from M1's gate back,
       with the pmos twice the nmos: the last inverter has 88.9 um of nmos and 177.8 um of pmos, the enable
       gate 6.6 um per device.
   * - pa_core
     - The driver, both stacked pairs (isolbox and body resistor in each switch, the top well on int, the
       bottom well on vg_top), the class-E shunt cap_cmim that the sizing adds on each drain (1.746 pF, 34.065 um
       square), the series filter cap_cmim from each drain to its pad (6.826 pF, 67.405 um square), and the
       decoupling of vdd_main (100 pF), vg_top (25 pF) and vdd_drv (25 pF). Half of each decoupling sits behind
       a 6 ohm rsil (10 um by 7.295 um) to damp the ring with the 1 nH bond wire. The units are squares of at
       most 75 um, the kit's largest cap_cmim.
   * - class_e_pa
     - pa_core and the four windings ``xchoke_p``, ``xint_p``, ``xchoke_n`` and ``xint_n``. The
       ``[wiring]`` tables of the design description give each winding's nets and pa_core's winding ports,
       so a fault planted there changes the schematic and, later, the layout together. The windings' coupling
       is not in the schematic. Each bench writes it as K lines at the top level.

The cmim side and the rsil length are computed from the kit's model constants and checked against ngspice
(``tests/test_block.py``, the series capacitor and the damping resistor read back within 0.5 % and 3 %).
pa_core has no ``mid`` port, which the plan gave it, because nothing inside pa_core connects to ``mid``. The
two intermediary windings meet there in class_e_pa.

Power testbench
---------------

``make benches`` writes ``build/benches/power.spice``, which signoff runs as the bench ``power``, and
``build/benches/power.json``, the list of every transistor's four terminals (as ngspice names the nodes)
that the post script ``python3 -m aquastack.measure power`` reads. The deck is:

- The package model of the specification, by the corner's parameters. Each output pad has ``cpad`` to
  ground, then ``lbond`` and ``rbond`` to the 50 ohm load. vdd_main, vdd_drv, vg_top and vss each reach the
  chip through ``lsupply`` and ``rsupply``.
- ``kp`` and ``kn``, the K lines of the two transformers on ``l.xdut.xchoke_p.lw`` and ``l.xdut.xint_p.lw``
  (and the n pair), with ``k`` a parameter. Its default is the filament sum's 0.626 of the sized windings.
- An idle start: vg_top and vdd_drv are on from the operating point, ``en`` is low, and vdd_main ramps from
  0 at 0.2 ns to V_main,max (0.978 V) at 2.2 ns. ``en`` rises after ten carrier periods, at 4.17 ns, on a
  rising edge of ``in_p``.
- ``in_p`` and ``in_n``: 2.4 GHz, rail to rail in the vdd_drv domain with 20 ps edges, against the chip's
  vss. ``in_n`` is the complement of ``in_p`` from t = 0, written from the same times so that their edges
  meet exactly (``doc/am.rst`` says why). The am bench shares this board, the package and the K lines.
- A transient to 60 periods after the enable (29.2 ns) with a 1.04 ps step, and seven start-up windows. The
  full run enables at phase 0 of ``in_p``, on the power-up ring of vdd_main, which is one real sequence. Each
  window starts from the idle state with vdd_main already at V_main,max (the operating point) and enables
  2 periods later at one of the other seven eighths of a period. It runs to 12 periods after its enable
  (``alterparam`` and ``reset`` in the deck's control block). So en comes at eight phases in all. The
  parameter ``windows`` (7 by default) sets how many run, and the k rows set it to 0. The windows run only
  for the seed 1, which signoff gives the corners and the first mismatch sample, so the other samples cost one
  transient each.

The static-drive start is the same deck with vdd_main at V_main,max, ``en`` high and ``in_p`` high from the
operating point (``tests/cases/static_drive.toml``, run by ``tests/test_benches.py``). Both chokes then feed
M1 of half p through the intermediary windings. At its first turn-off M2's drain to gate reaches 4.02 V at
typical, so the case fails stress as it must.

Figures
-------

``aquastack.measure`` takes the output figures from the last 10 periods and the settling from the last two
groups of 5. A signal is resampled onto an even grid of at least 256 points per period over whole periods
before the FFT.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Figure
     - Definition
   * - pout_dbm
     - Fundamental of ``v(load_p) - v(load_n)``, as power across the two loads
   * - drain_efficiency_pct, total_efficiency_pct
     - Pout over the mean power of the vdd_main source, and over that of vdd_main and vdd_drv together
   * - stress_v
     - Largest voltage between any two of the four terminals of any of the 24 transistors (PA and driver),
       over every time point of the full run and of every window
   * - h2_dbc
     - Second harmonic of the differential output against its fundamental
   * - cm_harmonic_dbm
     - Power of the common mode ``(v(load_p) + v(load_n)) / 2`` in both loads, every harmonic
   * - vds_peak_spread_pct
     - 100 (larger / smaller - 1) of M1's and M2's Vds peaks in each half, the larger half
   * - supply_v
     - Mean of the vdd_main source over the last periods
   * - vdd_drv_min_v, vdd_main_min_v
     - Lowest on-chip supply against the chip's vss over the whole run
   * - vss_bounce_v
     - Largest excursion of the chip's vss from the board ground
   * - int_min_v
     - Lowest int against vss, where the top switch's nBuLay sits (design review R3-7)
   * - cmim_peak_v, winding_substrate_peak_v
     - Largest voltage across any cap_cmim, and from either end of any winding to its substrate terminal,
       over the full run and the windows, for the kit's ratings in the datasheet
   * - settling_db
     - Change of the differential fundamental between the last two groups of 5 periods
   * - pout_check_pct
     - Each load's v times i, by the trapezoid rule on the simulator's own points, against that load's FFT
       power over DC and every harmonic, both loads summed
   * - split_*_mw, split_balance_pct
     - The loss split of vdd_main's power and its balance (below, Loss split)
   * - turn_on_int_p_v, turn_on_drain_p_v (and n)
     - int and the top drain against vss where M1's gate rises through the middle of its swing, the mean over
       the last 10 periods

A window counts only if it caught its start-up peak. Its last period may exceed the full run's steady worst
pair by at most 1 %, unless its envelope has fallen by 1 % since the enable. Every time point after the
enable counts for that, and none before it.

Any of these fails the measurement, and no figure is printed:

- a missing or garbled waveform file, a word that is not a number, a NaN or time that runs backwards;
- a missing column, or a record shorter than the FFT's periods or than two settling groups;
- a window that ends less than two periods after its enable, or on a rising envelope;
- a setup that lists a device twice, names a passive of another model than cap_cmim or inductor2, holds no
  cap_cmim or no winding, or gives the ground node for a supply, its current or a load;
- a loss split whose balance is off by more than 2 % of vdd_main's power, a gate resistance that is not
  positive, or an M1 gate that does not rise once a period.

Results on the schematic
------------------------

From ``signoff run signoff/class_e_pa.toml`` at commit 0120212 (``make test``), the first run with the
windings' metal at each corner's temperature (the post logs under ``build/signoff/class_e_pa/spec/power``), at
k = 0.632 with the full run and the seven start-up windows. The inductor2 model heats its metal by the kit's
interconnect coefficient (``doc/sizing.rst``, Metal at the corner's temperature), so at slow_hot the choke's Q
falls from 4.99 to 4.10 and the winding's from 1.13 to 0.89, and at fast_cold the colder metal lifts the
start-up stress. The sizing lowered V_main,max from 1.02 to 0.978 V for it. Against commit 1931ba7 (15.28,
14.67 and 15.53 dBm, 29.5, 26.5 and 30.2 %, all with the metal at 27 C) slow_hot lost 0.82 dB and 3.0 points,
and Pout and drain efficiency are now both missed at slow_hot (``signoff/pending``). The operating point is
searched again in the next step.

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 16 22

   * - Figure
     - typical
     - slow_hot
     - fast_cold
     - Limit
   * - pout_dbm
     - 14.87
     - 13.85
     - 15.44
     - at least 14
   * - drain_efficiency_pct
     - 28.8
     - 23.5
     - 31.9
     - at least 30
   * - total_efficiency_pct
     - 25.1
     - 20.5
     - 27.9
     - at least 25 (stretch)
   * - stress_v
     - 2.109
     - 2.060
     - 2.198
     - at most 2.4
   * - h2_dbc
     - -113.7
     - -119.1
     - -111.8
     - at most -30 (stretch)
   * - cm_harmonic_dbm
     - 7.3
     - 4.9
     - 8.8
     -
   * - vds_peak_spread_pct
     - 5.1
     - 33.3
     - 8.7
     - at most 25 (stretch)
   * - supply_v
     - 0.978
     - 0.978
     - 0.978
     - at most 2.0
   * - vdd_drv_min_v
     - 0.973
     - 0.992
     - 0.971
     -
   * - settling_db
     - 0.0002
     - 0.0003
     - 0.0002
     - at most 0.05
   * - pout_check_pct
     - 0.006
     - 0.006
     - 0.007
     - at most 2
   * - vss_bounce_v
     - 0.269
     - 0.235
     - 0.345
     -
   * - int_min_v
     - -0.002
     - -0.002
     - -0.108
     -
   * - cmim_peak_v
     - 3.54
     - 3.10
     - 3.96
     -
   * - winding_substrate_peak_v
     - 3.54
     - 3.10
     - 3.96
     -

The worst pair is M2's gate to source of half n at typical (in the full run) and at slow_hot (in a start-up
window), and M2's drain to source of half n at fast_cold, in the full run on the power-up ring. Both cmim and
winding peaks are the drain against vss, across the shunt cmim and from the choke to the substrate. The
differential second harmonic cancels in the symmetric schematic. The common-mode harmonics that it leaves on
both loads carry 3 to 8 mW, and pout_check counts them. vdd_drv dips to 0.97 to 0.99 V against vss after the
enable, when the driver starts and the ground bounces. The on-chip vdd_main minimum is 0 V because the run
starts with the supply off.

.. figure:: figures/power_typical.png

   The power bench at typical. The upper two panels show the whole run from the idle start: the drain, the
   output and the on-chip supplies, then the largest terminal-pair voltage of any transistor against the
   stress limit. The lower two show the last two periods of half p: its nodes (drain and int against board
   ground, M1's gate against the chip's vss), then the terminal pairs of M1 and M2 against the stress limit.
   Drawn by ``make figures`` at commit c8c80ee, which runs ``python3 -m aquastack.benches --run typical``
   and ``python3 -m aquastack.figures`` and prints the commit in the figure's corner.

The k rows run one full transient without windows at typical and fast_cold, and the power rows also at slow_hot
(the same run at 0120212):

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - typical, k 0.6
     - typical, k 0.8
     - fast_cold, k 0.6
     - fast_cold, k 0.8
   * - pout_dbm
     - 14.82
     - 15.02
     - 15.41
     - 15.52
   * - drain_efficiency_pct
     - 27.8
     - 33.7
     - 30.8
     - 36.8
   * - stress_v
     - 2.108
     - 2.113
     - 2.220
     - 2.156

At slow_hot k = 0.6 and 0.8 give 13.78 and 14.13 dBm and 22.7 and 27.8 % drain efficiency. Both power rows
of the k span are missed there, and the misses are on ``signoff/pending``.

Over the 8 mismatch samples at typical (the same run), pout_dbm lies between 14.85 and 14.88 dBm and h2_dbc between -43.8 and -34.0 dBc.

At commit 479ce37 one full transient of the power bench (29.2 ns) took 15.0 s of ngspice at typical, and a run
with its seven windows 37.0 s (``benches.run`` as ``python3 -m aquastack.benches --run typical`` calls it, the
two runs at once, each held to a core of its own), so a window costs about 3.1 s. The whole ``signoff run`` took
4 min 35 s on the 8 cores of this machine, of which spec took 181 s and the four faults 93 s. The clean clone's
CI time on 2 cores is in the README.

Loss split
----------

The power bench also splits vdd_main's power over the last 10 periods into the parts that take it, so that
each next change can aim at the largest loss. Every part is the mean of a voltage times a current over the
same periods as the supply's power, and ``build/benches/power.json`` lists each part's nodes and current
probes under ``split``. ``aquastack.benches`` finds them in the rendered netlists. A probe that the waveform
file lacks fails the run, naming it. The split reads inner nodes and devices of the windings, the cmim units
and the PSP switches by their schematic paths, so the extracted view must keep those paths, or its power runs
fail on the first probe they lack.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Part
     - How it is measured
   * - load_fundamental, load_harmonics, load_common
     - The FFT of the load voltages: the differential fundamental (Pout), the differential harmonics, and the
       common mode that both loads take in phase, every harmonic. The balance takes the loads' v times i.
   * - xchoke_p, xint_p (and n)
     - Each whole inductor2 instance, turns, leads and bridges: the voltage across its model resistance (the
       model's nodes ``inner`` and ``lead``) times the current of its inductor ``lw``. The voltage across the
       terminals would also count the power that the choke hands to the winding through k.
   * - m1_p, m2_p (and n)
     - Each isolated switch with its body resistor and isolbox. M2's drain current is the choke's, the shunt's
       and the series cmim's by Kirchhoff's law at the drain, M1's drain current follows at int, and each gate
       current is read across PSP's gate resistance (the device's inner node ``gp`` and its operating-point
       value ``rg``), since no zero-volt source can go inside the kit's subcircuit. The top isolbox's junction
       to the substrate lies between int and vss and is counted with M1.
   * - bottom_wells
     - The bottom isolation wells on vg_top, whose current is what vg_top's bond wire brings less the
       decoupling's and M2's gates
   * - damping_vdd_main, damping_vg_top
     - Each 6 ohm rsil, with the current of its half of the decoupling
   * - cmim
     - The 55 mohm series resistor inside every cap_cmim unit on the stage's side
   * - bond_out, bond_vdd_main, bond_vss, bond_vg_top
     - The package's rbond and rsupply resistors (lbond and lsupply are lossless)
   * - gate_drive, driver_return, vg_top_source
     - Power from the other supplies: the driver's drive into M1's gates against vss, the driver's supply
       current in the vss bond wire that it shares with the stage, and vg_top's source. These are the inputs.
   * - damping_vdd_drv, bond_vdd_drv
     - The driver's supply side, printed for the datasheet and outside the balance

The balance is the parts and the loads' v times i, less the inputs, against vdd_main's power. A run whose
balance is off by more than 2 % fails. ``tests/test_benches.py`` holds two second calculations on real runs:
the windings' loss against their current's harmonics times the resistance that an AC run of their own model
gives, within 0.01 %, and each switch's part against the power into its four terminals through zero-volt
sources that the test puts in its own copy of the cells, within 0.01 %.

From ``signoff sim signoff/class_e_pa.toml power --corner CORNER --schematic`` at commit 1e8abde for each of
the three corners, with the windings' metal at each corner's temperature, in mW and in percent of vdd_main's
power (the post logs under ``build/signoff/class_e_pa.sim.power/spec/power``). Both halves are summed, and they
agree within 0.01 mW.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Part
     - typical
     - slow_hot
     - fast_cold
   * - vdd_main, the supply
     - 106.48
     - 103.08
     - 109.57
   * - Loads, differential fundamental
     - 30.66 (28.8 %)
     - 24.26 (23.5 %)
     - 34.96 (31.9 %)
   * - Loads, differential harmonics
     - 0.64 (0.6 %)
     - 0.30 (0.3 %)
     - 1.07 (1.0 %)
   * - Loads, common mode
     - 5.37 (5.0 %)
     - 3.09 (3.0 %)
     - 7.58 (6.9 %)
   * - Chokes
     - 28.63 (26.9 %)
     - 28.92 (28.1 %)
     - 27.15 (24.8 %)
   * - Intermediary windings
     - 9.41 (8.8 %)
     - 10.57 (10.3 %)
     - 8.19 (7.5 %)
   * - M1
     - 16.08 (15.1 %)
     - 21.15 (20.5 %)
     - 14.34 (13.1 %)
   * - M2
     - 11.04 (10.4 %)
     - 11.04 (10.7 %)
     - 10.68 (9.7 %)
   * - Bond wires (vss 1.49, 1.39 and 1.57)
     - 2.75 (2.6 %)
     - 2.56 (2.5 %)
     - 2.92 (2.7 %)
   * - Damping resistors
     - 0.53 (0.5 %)
     - 0.20 (0.2 %)
     - 1.00 (0.9 %)
   * - cmim series resistance
     - 0.22 (0.2 %)
     - 0.17 (0.2 %)
     - 0.25 (0.2 %)
   * - Bottom wells
     - 0.003
     - 0.006
     - -0.002
   * - Input: gate drive from vdd_drv
     - -1.25 (-1.2 %)
     - -0.93 (-0.9 %)
     - -1.54 (-1.4 %)
   * - Input: driver return and vg_top's source
     - 0.10 (0.1 %)
     - 0.11 (0.1 %)
     - 0.10 (0.1 %)
   * - split_balance_pct
     - 0.0001
     - 0.0008
     - -0.0003
   * - turn_on_int_p_v, turn_on_drain_p_v
     - 0.247, 0.255
     - 0.434, 0.446
     - 0.061, 0.068

The chokes are the largest loss at every corner (25 to 28 % of the supply's power), then M1, whose drain still
holds 0.06 to 0.43 V when its gate rises, so it does not quite switch at zero voltage, least of all at
slow_hot. At slow_hot the chokes and M1 together take 49 % of the supply's power against 24 % that reaches
the loads at the fundamental. The gate drive is negative: through M1's gate-drain capacitance the drain's
swing pushes about 1 to 1.5 mW back into the driver, more than the driver puts into the gates. The balance
holds within 0.001 % in every run of the same commands, the 8 mismatch samples and the k rows included.

Planted faults
--------------

Both faults of the specification that aim at a binding row are patches on the design description
(``tests/faults``), and their build (``make schematics benches``) writes the netlists and the bench again in
the copy. The runs below are signoff's own runs of the faults, in the same signoff run.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Fault
     - typical
     - slow_hot
     - fast_cold
     - Caught by
   * - M1 at a quarter width (1.25 um fingers), drain_efficiency_pct
     - 16.8
     - 12.3
     - 19.5
     - drain_efficiency on the schematic, below 30 % at every corner
   * - int_p shorted to mid, stress_v
     - 2.180
     - 2.121
     - 2.397
     - the own row stress_headroom (2.35 V at fast_cold)

The quarter-width fault leaves 19.5 % at most, so the specification's own row catches it, and no tighter
project row is added (design review DR6). The driver is sized from M1, so it shrinks with the fault.

The shorted winding stays coupled to its choke as a shorted turn (18.7 ohm, Q 0.36), which loads choke_p, so
half p's drain swings less and its own M2 gets safer. The device that fails is M2 of half n, whose winding now
ends on int_p instead of the virtual ground at mid, at start-up in one of the start-up windows. It stays 3 mV under the specification's 2.4 V at fast_cold, so the
project's own row stress_headroom, which holds fast_cold to 2.35 V (clean 2.254 V), is the row that the
fault's entry aims at (design review R5-5, R6-2 and R12-2). The fault's drain efficiency also falls to 16 to
18 %. The typical and slow_hot figures come from the same signoff run at 28bb3cf, which still held a second
entry of the patch aimed at the stress row.

Port rules
----------

The block has four rules beside its port table. On the benches vdd_drv and vg_top sit at their values from the
operating point, vdd_drv at exactly 1.2 V, en rises after vdd_main's ramp has ended, and the drive runs
throughout.

- en must stay low until vdd_main, vdd_drv and vg_top have settled at their values, and must fall before
  vdd_drv or vg_top falls. Enabled while they come up, the stage oscillates and M2 is overstressed.
- vdd_drv must be held at 1.2 V. At ss and -40 C a driver supply a few per cent low lets the stage oscillate on
  its own and overstress M2.
- en must stay low for at least 12 periods (5 ns) before it rises again. At fast_cold and k = 0.6 a 12-period
  gap reads 2.299 V. In the review's runs (design review R6-1, not run again) gaps of 9 to 11 periods still
  reached 2.33 to 2.40 V, because the decoupling damps the ring poorly.
- en must fall before the drive stops, and the drive must run before en rises.

The first two rules guard against one loop. A driver on a partial supply leaves M1 in its active region,
where the stage has gain, and the loop closes through the vss bond wire that the driver and M1's source share,
near the resonance of the vdd_drv and vg_top networks. The low driver supply of the second rule opens the same
loop.

The last two come from sequences after steady state (design review R6-1). Stopping the enable interrupts about
100 mA of vdd_main current in the bond wire, and the on-chip vdd_main rings up to 1.4 V. A restart on that ring
reaches 2.769 V at fast_cold and k = 0.6 with en low for 3 periods. A drive held for 5 periods while en is high
leaves one M1 on, and its release reaches 2.681 V at typical and k = 0.626.

``tests/cases/enable_sequence.toml`` holds the three cases, run by ``tests/test_benches.py``, which gave the
figures above at a26f599 (``pytest -s -k enable_and_drive`` prints each case's worst pair).
