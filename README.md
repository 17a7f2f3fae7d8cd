# aqua-stack

aqua-stack is a fully integrated, differential, 2-stacked class-E power amplifier for 2.4 GHz on IHP SG13G2,
with transformer-based charging acceleration, its complementary class-D driver, and the Python package
`aquastack` that sizes and draws its power cells. One design description holds every size: the hand-written
part (`designs/class_e_pa.toml`) and the part that the sizing computes from it, the specification's limits and
the kit's models (`designs/class_e_pa.sizing.toml`). Jinja2 templates write the schematics from it, and Python
writes the Magic Tcl that places the kit's devices with Magic's own IHP generators and routes them.

So far the sizing (`doc/sizing.rst`), the power stage's central cells (the two isolated switches M1 and M2, a
small one, and the stacked pair, with their layouts), the schematics of the driver, pa_core and class_e_pa, and
the power and am testbenches are built. The power bench runs on the schematic at the three corners, at both ends
of the k span and under mismatch (`doc/power.rst`). The am bench steps vdd_main down from V_main,max at the three
corners, 30 dB of supply down so that the AM range ends inside the sweep, and `make am-study` also sweeps it in
finer steps (`doc/am.rst`). Every metal resistance that the project computes, and the inductor2 model in
ngspice, follows the corner's temperature with the kit's own coefficient for its interconnect (TC1 = 3.53e-3
per K, read from the kit's resistor library), and the power bench splits vdd_main's power into its losses
(`doc/power.rst`). On the schematic (`signoff run` at 0120212) am_range (16.0 to 23.2 dB) and am_settling are
met; the stretch row ampm is missed, at 15.1 to 25.6 degrees against 10. With the metal at temperature,
slow_hot misses both Pout and drain efficiency (13.85 dBm and 23.5 %), and typical misses drain efficiency
(28.8 %), at V_main,max 0.978 V. Everything else of the specification is listed in `signoff/pending`.

The acceleration study (`doc/charging_acceleration.rst`, `make acceleration-study` at a51af86) ran the
reference's three topologies of the intermediary node on the power bench, each at the supply where its worst
pair with the start-up windows meets 2.30 V. On our process the conventional stack leads, and this is a finding
that stands: at slow_hot it keeps 0.77 dB of margin over the Pout and drain-efficiency rows at 1.181 V,
against 0.45 dB for the best uncoupled inductor and -0.45 dB for the best coupled winding, so the transformer
costs about 1.2 dB of margin here. Once its Metal5 bridges carry its current within the current rule, the
winding's resistance falls and it carries two to three times the current. That moves the drain's peak onto
M1, and its coupled share lifts the feed past what the choke's smallest drawable diameter allows. The
specification asks for the transformer, so the description takes a coupled winding all the same: one 2 um
TopMetal1 turn under the choke's outer turn, the best that the sizing sizes well (design review R14-9). The
study's best, two turns of 1.64 um under the choke's two turns, sized at 0.739 V and 12.3 dBm at slow_hot in a
sizing run of the description with that winding, held there by the shares' formula.

## Setting up

The machine must have these tools on PATH and the IHP SG13G2 kit under `$PDK_ROOT` (`/opt/pdk` by default).
The versions are those of the timed run below, as `make versions` prints them.

| Tool | Version | Used for |
|---|---|---|
| Magic | 8.3.629 | drawing the cells through the kit's device generators |
| KLayout | 0.30.8 | finishing the GDS, the own LVS with the kit's deck (its Python module `klayout`) |
| ngspice | ngspice-45 | the sizing, the power bench and every other run, with the kit's compiled PSP models |
| signoff | 1.6c | the sign-off |
| ihp-sg13g2 | its CHANGELOG's latest entry, "[Unreleased] - 2024-10-14" | devices, models, rules and the LVS deck |
| Python | 3.11.7 | the package `aquastack` |

On a fresh clone, two commands set up, build and test everything:

    make          # installs the package, sizes the stage, then writes schematics and layouts under build/
    make test     # pytest, the own LVS, then `signoff run signoff/class_e_pa.toml`

The Python environment is the clone's own, in `build/venv`. make creates it from the `python3` first on PATH
(or from the Python that `PYTHON` names) and installs the package there with its test extras
(`pip install -e ".[test]"`), so a distribution's Python that refuses pip's own installs (PEP 668) is fine.
On Debian that takes the package `python3-venv`. The environment sees none of the system's packages, and its
requirements come from PyPI. Every step runs with its Python, and `make test` and `make signoff` put
`build/venv/bin` first on PATH for signoff, whose post commands call `python3`. make installs again when the
environment can't import the package or its requirements, when the `aquastack` it imports is another
checkout's, or when `pyproject.toml` is newer than the stamp `build/installed.stamp`. It creates the
environment again when the environment's pip doesn't run, for example after its Python was removed. To move to
another Python, delete `build/venv`. A failed venv or pip stops make with its message. `make test` fails when
signoff's verdict is FAIL or ERROR.

CI runs the same through `.ci/run`, which first checks that Magic, KLayout, ngspice and signoff are on PATH and
prints their versions. Before `make test`, it clones the commit afresh and runs `make` in that clone with
`PATH=/usr/local/bin:/usr/bin:/bin`, where the first `python3` is the distribution's and refuses pip's system
install, as on a new user's machine. That run leaves out the sizing (`make -o build/design/sizing.stamp`) to
save its 10 minutes, and takes about 30 s. The sizing runs in `make test`, with the `python3` of CI's PATH.

Each step writes its outputs aside and moves them into place only when it has succeeded: the folders
`build/design`, `build/schematics`, `build/magic` and `build/gds` from `build/stage`, and the bench, the
inductor2 model and the figures from a file beside their own. So a failed step leaves the last good outputs
as they were, and its half-written folders (Magic's logs among them) in `build/stage`. The
sizing checks the whole hand-written design description before its first run, so a bad key stops `make`
within seconds, naming the file, the key and the value.

The first `make` runs the sizing, about 10 minutes on one core (ngspice, and KLayout drawing the kit's choke),
and writes the same `designs/class_e_pa.sizing.toml`, `doc/sizing.rst` and `models/inductor2.spice` that the
commit holds; CI fails when they differ. The sizing runs again when `designs/class_e_pa.sizing.toml` is missing
or newer than its last run, and a description whose sizing part is missing says so, naming the file and `make sizing`.
On clean clones with an empty HOME, `bash .ci/run` with `CI=true`, held to two cores (taskset -c 0,1), passed
with signoff's verdict OPEN, before and after the am bench went 30 dB of supply down, and after the choke's
model came to count its whole PCell instance (a26f599, with the sizing's class-E search at the feed), and with
the acceleration study's winding (7e5b69a, sharing the machine with a second clean-clone run on two other
cores; the am times were not read), and with the metal at temperature, the loss split and make's own
environment (8ce76be, which adds the fresh clone on the distribution's python3):

| Commit | am steps | CI | pytest | signoff spec | signoff faults | am bench per corner |
|---|---|---|---|---|---|---|
| 03a6edb | 15 | 17 min 6 s | 3 min 13 s | 285 s | 198 s | 74 to 80 s |
| 47c046c | 31 | 20 min 42 s | 3 min 26 s | 445 s | 192 s | 176 to 182 s |
| a26f599 | 31 | 31 min 2 s | 7 min 47 s | 520 s | 168 s | 203 to 221 s |
| 7e5b69a | 31 | 25 min 51 s | 6 min 14 s | 570 s | 131 s | |
| 8ce76be | 31 | 41 min 58 s | 11 min 14 s | 1252 s | 297 s | |

The spec check runs the power bench at three corners with its start-up windows, the k rows, 8 mismatch samples
and the am bench at three corners. The am times come from the time stamps of its deck and waveform file in
`build/signoff/class_e_pa/spec/am`. The runs at 03a6edb and a26f599 shared the machine with other runs on its
other cores, and the run at 47c046c had it to itself. One full transient of the power bench takes about 15 s on
one core (`doc/power.rst`).

## Sign-off

`signoff` is a required tool, and only a run whose last line is `SIGNOFF PASS` is signed off. A verdict of
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, with its reason; no release is
cut while that file holds a row. `signoff/class_e_pa.limits.toml` is a locked copy of the specification's limits.
It is never edited; `make lock` copies it again. To run signoff by hand, put the environment first on PATH
(`PATH=$PWD/build/venv/bin:$PATH signoff run signoff/class_e_pa.toml`), because its post commands call
`python3 -m aquastack.measure`.

## Cells

| Cell | Ports | Contents |
|---|---|---|
| isolated_switch_bottom | d g s w sub | M1: sg13_lv_nmos, 160 fingers of 5 um, L = 0.13 um, in an isolbox, with a closed ptap body ring, an rhigh from body to source and a closed substrate guard ring; drain and source on 6.5 um trunks of Metal2 to Metal5 |
| isolated_switch_top | d g s w sub | M2: the same at 240 fingers |
| isolated_switch_small | d g s w sub | the same at 4 fingers of 5 um, with 1 um trunks |
| stacked_pair | d int g vg_top vss | isolated_switch_bottom and isolated_switch_top joined at int; the top switch's well on int, the bottom's on vg_top |
| driver | in_p in_n en g_p g_n vdd_drv vss | per half a NAND of the drive and en, then three inverters tapered by 3 up to M1's gate; schematic only |
| pa_core | vdd_main vdd_drv vg_top vss en in_p in_n out_p out_n d_p int_p d_n int_n | the driver, both stacked pairs, each drain's added class-E shunt and series filter cap_cmim, and the decoupling of vdd_main, vg_top and vdd_drv with half of each behind a 6 ohm rsil; schematic only |
| class_e_pa | vdd_main vdd_drv vg_top vss en in_p in_n out_p out_n | pa_core and the four inductor2 windings (xchoke_p, xint_p, xchoke_n, xint_n) wired as `[wiring]` of the design description gives; schematic only |

The finger counts, the DC current and the trunk widths of M1 and M2 come from the sizing (`doc/sizing.rst`).
class_e_pa has four rules beside its ports:

- en must stay low until vdd_main, vdd_drv and vg_top have settled at their values, and must fall before
  vdd_drv or vg_top falls. Enabled while they come up, the stage oscillates and M2 is overstressed.
- vdd_drv must be held at 1.2 V. At ss and -40 C a driver supply a few per cent low lets the stage oscillate on
  its own and overstress M2.
- en must stay low for at least 12 carrier periods (5 ns) before it rises again.
- en must fall before the drive stops.

`doc/power.rst` (Port rules) says why, and gives the runs behind the last two.

`doc/isolated_switch.rst` describes the layout, its current budget and the other sizes that the generator was
run at.

The isolated switch's isolbox is the NWell ring over nBuLay. Its `w` and `l` in the schematic are the ring's
outer size, which is how the kit's deck measures it.

## Flow

| Target | What it does |
|---|---|
| `make install` | creates the environment `build/venv` where it is missing or its pip doesn't run, and installs the package there with its test extras when it is missing, is another checkout's, or `pyproject.toml` has changed |
| `make versions` | prints the versions of Magic, KLayout, ngspice, the kit, Python (the environment's once it exists) and signoff |
| `make sizing` | sizes the class-E stage, the switches and the transformer (`aquastack.design`), writes `designs/class_e_pa.sizing.toml` and `doc/sizing.rst`, and renders the inductor2 model `models/inductor2.spice` |
| `make figures` | draws `doc/figures/sizing_waveforms.png` and `doc/figures/power_typical.png` from the sizing's runs and a run of the power bench at typical (installs matplotlib, outside `make` and CI) |
| `make schematics` | writes `build/schematics/CELL.spice` |
| `make benches` | writes the power testbench `build/benches/power.spice` and its terminal list `build/benches/power.json`, which `python3 -m aquastack.measure power` reads after each run, and the am testbench `build/benches/am.spice` with its steps `build/benches/am.json` for `python3 -m aquastack.measure am` |
| `make am-study` | runs the am bench at the three corners with the sign-off's steps and with 0.5 dB steps to 30 dB below V_main,max (about 7 minutes with `AM_JOBS=6` runs at once), and writes `doc/am.rst` and `doc/figures/am_sweep.png` (installs matplotlib, outside `make` and CI) |
| `make choke-study` | sizes and runs every choke of 1 to 3 turns and 6 to 16 um at feed inductances from 0.75 to 1.7 nH, at diameters the kit's inductor2 PCell draws, with the winding held, and writes `doc/choke.rst` (about 15 minutes with `CHOKE_JOBS=4` candidates at once, outside `make` and CI) |
| `make acceleration-study` | runs the reference's three topologies of the intermediary node on the power bench (the conventional stack, an uncoupled TopMetal2 inductor beside the choke, and the coupled winding at its widths, turns and places under the choke), each at the supply where its worst pair with the start-up windows meets 2.30 V, and writes `doc/charging_acceleration.rst` and `doc/figures/acceleration_waveforms.png` (about 37 minutes with `ACCEL_JOBS=7` candidates at once, outside `make` and CI) |
| `make layout` | writes `build/magic/CELL.tcl`, runs Magic in batch, and finishes `build/gds/CELL.gds` with KLayout (nSD and EXTBlock over each rhigh, the isolbox's recognition layer and text) |
| `make own-lvs` | LVS of each cell with the kit's KLayout deck (see below) |
| `make signoff` | the whole sign-off |

signoff can't run LVS on a cell whose schematic holds an isolbox, and the kit's KLayout deck never joins an
isolbox's nBuLay terminal to the NWell ring above it. `make own-lvs` stands in until that is mended: it compares
each cell with the kit's deck after giving each isolbox a private well net, and traces every NWell ring, on its
own, to the net that the schematic gives the isolbox. The LVS rows in `signoff/pending` say the same.

## Packages

Python 3.11 or later with Jinja2, klayout, NumPy, pytest and SymPy, all from PyPI, installed by `make` into
`build/venv`. SymPy is for the tests only, and matplotlib, which `make figures` and `make am-study` install, for the figures only. SciPy is not used: the elliptic integrals and the matrix exponential are written out in
`aquastack.design`. `.ci/run` installs Debian's `patch`, `make` and `python3-venv` where they are missing.
