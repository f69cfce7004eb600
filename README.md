# javrin

javrin is a layout library for SKY130 analog blocks, written in Python on
`klayout.db`, and the blocks drawn with it. Its generators draw the kit's devices
from their parameters (the kit's own KLayout PCells are not used), and every
layout is built from the xschem schematic that holds its sizes. The first block is
a threshold-voltage temperature sensor at 1.2 V with a 5-bit trim, after *Analysis
of Calibrated On-Chip Temperature Sensor With Process Compensation for HV Chips*
(Wang, Lu and Tsai).

## Commands

| Command | What it does |
|---|---|
| `make` | builds the netlists from `xschem/` and the layouts, then runs `signoff run` on `signoff/primitives.toml` and `signoff/tsens.toml` |
| `make test` | builds everything from source, checks the guard rings (`make ringcheck`) and the drawn resistor bodies (`make reslength`), runs pytest and both sign-off runs whole, prints `signoff/pending` and the minutes of each stage, and ends with `N passed, N open, N failed`, where a sign-off run ending `SIGNOFF OPEN` counts as open |

`make` creates a virtual environment in `build/venv` from `python3` (with its site
packages, for `klayout` and `numpy`) and installs javrin there with pytest. The
benches and checks that the sign-off configurations name run under
`build/venv/bin/python`, so `signoff` works from the project's root with any PATH.
`.ci/run` checks the tools, installs the Debian packages it needs and runs
`make test`; it passes with an empty HOME.

After a schematic changes, `make update-netlists` copies the fresh netlists into
`netlists/`, which the layouts read. The `[[rebuilt]]` entry of
`signoff/primitives.toml` fails while the committed netlists differ from a fresh
xschem run.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC (the kit's KLayout deck and Magic's full rules), LVS (Magic and netgen), extraction, the specification, the lock and the faults. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is on `signoff/pending`. |
| xschem | schematics, netlisted with the kit's `xschemrc` |
| ngspice 45 | every simulation, one thread a run |
| Magic, netgen, KLayout | called by `signoff` |
| Python 3.11 with `klayout` and `numpy` | the generators and the project's own benches |

The kit is found through `$PDK_ROOT` (`sky130A`).

## Layout

| Path | Contents |
|---|---|
| `javrin/tech.py` | layers by GDS number, and the rules the generators draw to under the kit's rule names |
| `javrin/devices/` | contact arrays and via stacks (`contacts.py`), nfet_01v8_lvt and pfet_01v8_lvt with fingers, dummies and a body tie (`mos.py`) |
| `javrin/devices/native_cells.py` | the native nfet_03v3_nvt, drawn by `mos.py` under its thick-oxide and native markers, L 0.5 to 0.9 um, and its test cells; `benches/follower.py` biases them as the VbREF follower (`doc/native.rst`) |
| `javrin/devices/capacitor.py` | the cap_mim_m3_1 MIM capacitor, met3 under capm with a via3 array to a met4 plate, W and L from 2 to 30 um; `benches/capacitance.py` measures it between its plates (`doc/capacitor.rst`) |
| `javrin/composites/mirror.py`, `pair.py`, `matched.py` | current mirrors and common-centroid pairs of one-finger devices interleaved by a pattern, with rows from `mos.py`'s `mos_row` (`doc/matched.rst`) |
| `javrin/devices/resistor.py`, `javrin/composites/resistor_array.py`, `javrin/reslength.py` | res_xhigh_po segments of the kit's five widths and their series chains, the interdigitated array with end dummies, and the check of every drawn body's L and W against the netlist; `benches/resistance.py` measures a cell's resistance or the array's ratio (`doc/resistors.rst`) |
| `javrin/composites/rings.py`, `javrin/ringcheck.py` | p-tap and n-well guard rings, and the check that every ring in a layout is closed (`doc/rings.rst`) |
| `javrin/netlist.py`, `javrin/schematics.py` | reading sizes from netlists, and netlisting schematics |
| `javrin/devices/mos_cells.py` | the MOS test cells and the reading of a one-device netlist into fingers and dummies |
| `javrin/primitives.py` | the registry of primitive test cells (`python -m javrin.primitives build/gds`); it imports the cell lists, and no library file imports it |
| `javrin/gdsdiff.py` | the XOR of two folders of layouts, cell by cell, to show that a change of code left every drawn shape and label in place |
| `javrin/spice.py` | the project's own ngspice runs |
| `javrin/coefficients.py` | the coefficient study: alpha of the lvt devices and v, v' of res_xhigh_po (`doc/coefficients.rst`) |
| `javrin/sizing.py` | the sizing study of the calibrated cells, the canceler's signed gains and the cells' schematics (`doc/sizing.rst`) |
| `javrin/chain.py`, `javrin/reach.py`, `javrin/allocation.py` | the chain study of the canceler, the string, the weights and the op-amps' targets (`doc/chain.rst`), the trim-range rule it and the top level use, and each op-amp's offset target by its gain to VOUT (`python -m javrin.allocation CASE`) |
| `javrin/top.py`, `javrin/trim.py`, `javrin/readout.py` | the canceler's and the sensor's schematics from the design files (`python -m javrin.top schematics`), the sensor's typical operating point as a nodeset (`python -m javrin.top nodeset`), and the specification's shared definitions: the reading, the trim routine, the error, slope, steps and code_ideal (`javrin/trim.py`), and the readout's fit (`python -m javrin.readout fit`) |
| `javrin/floorplan.py` | the top level's slots from `design/floorplan.toml`, each drawn block against its slot (`python -m javrin.floorplan check`) and the drawing `doc/floorplan.svg` (`python -m javrin.floorplan draw`; `doc/floorplan.rst`) |
| `javrin/opamp.py` | the op-amp's topology, its two sizings' schematics from `design/opamp.toml` (`python -m javrin.opamp schematics`) and the hand offset (`python -m javrin.opamp hand`; `doc/opamp.rst`) |
| `javrin/trimref.py` | the trim reference's string, mux and VbREF driver and the bias as schematics from `design/reference.toml`, `design/chain.toml` and `design/opamp.toml` (`python -m javrin.trimref schematics`), and the string's hand sigmas (`doc/trimref.rst`) |
| `javrin/loop.py` | what the op-amp and trim reference benches share: a loop's gain and phase margin, a cell's netlist with a loop opened at its gates, and reading ngspice's tables |
| `javrin/xschem.py` | writes xschem schematics and symbols for generated cells |
| `javrin/cells/` | the sensor's cells, placement and wiring only (`calcell.py`, `opamp.py` for the op-amp and the buffer, `refdriver.py`, `trimref.py` and `bias.py`; `python -m javrin.cells.build`) |
| `design/` | `sizing.toml`, written by `python -m javrin.sizing choose` or `resize`, and `chain.toml`, written by `python -m javrin.chain write` or `keep`, each naming its run; `opamp.toml`, the op-amp's and the buffer's sizes, `reference.toml`, the driver's, mux's and bias's, and `floorplan.toml`, the top level's slots, written by hand; `readout.toml`, written by `python -m javrin.readout fit`, and `tsens_nodeset.spice`, written by `python -m javrin.top nodeset` |
| `xschem/`, `netlists/` | schematics, and their netlists as xschem writes them (generated, committed) |
| `benches/` | benches that `signoff` runs: `wiring.py` for the primitives, `mirror.py` and `pair_offset.py` for the matched cells, `calcell.py` for the calibrated cells, `opamp.py` for the op-amp and the buffer, `trimref.py` for the trim reference, its driver and the bias |
| `signoff/` | the sign-off configurations, the locked limits' copy and the pending list |
| `doc/` | the design review table and the reports: `wiring.rst` (the primitives' wiring resistance by hand), `matched.rst`, `rings.rst`, `coefficients.rst`, `sizing.rst`, `calcell.rst`, `chain.rst`, `opamp.rst`, `trimref.rst`, `floorplan.rst`, `top.rst` |

A schematic draws each transistor finger as its own one-finger instance, repeated,
with no `m=` and no `nf` above 1. The kit scales a corner's threshold shift by the
instance's whole W, so an `nf=4` instance and the four fingers extracted from its
layout differ in current by about 30 % at ss and 19 % at ff (W 1 um a finger,
L 0.15 um, 0.6 V gate and drain; `tests/test_fingers.py` holds the kit to this). The
layout scripts join the parallel one-finger instances of a device into its fingers.

## Status

The primitive test cells are checked in `signoff/primitives.toml` at the sensor's five
corners (tt, ss with resistors and capacitors high, ff with both low, sf and fs). The run
ends `SIGNOFF OPEN` on one row, `cap_mim_error`, which stands on `signoff/pending` as a
`tool:` row (`doc/capacitor.rst`). The cells are nfet_01v8_lvt
and pfet_01v8_lvt with several fingers and dummies, each at its smallest legal size
and at the largest finger the generator draws (W 10 um, L 20 um), and an nfet whose
four terminals rise from li1 to met4 through via stacks. They are extracted with wire
resistance, and their rows hold the drain and source wiring resistance within 3 % of a
hand calculation, and the extracted drain current within 1 % of the schematic with those
resistances in series, in triode and in saturation (`doc/wiring.rst`). A 1:2 nfet mirror and an ABBA over BAAB nfet pair hold the mirror's
extracted ratio within 1 % of the schematic at every corner, and the ratio's and the
offset's mean and sigma over 40 mismatch samples, on both views, to a hand calculation
from the kit's mismatch constant (`doc/matched.rst`).

The calibrated cells `tsens_calcell_a` and `tsens_calcell_b` are sized (`doc/sizing.rst`)
and laid out with their mirror and guard rings (`doc/calcell.rst`). `signoff/tsens.toml`
checks them with DRC, LVS, extraction, their own rows on the extracted view and the fault
broken_guard_ring; their slope, window and V_SD rows and cell A's mismatch row are met on
signoff's seeds, and cell B's mismatch row is unmet and stands on `signoff/pending` with
cell A's miss at another seed. The studies run outside CI:

    build/venv/bin/python -m javrin.coefficients --design design/sizing.toml
    build/venv/bin/python -m javrin.sizing search --output build/sizing/search.json
    build/venv/bin/python -m javrin.sizing choose build/sizing/search.json
    build/venv/bin/python -m javrin.sizing resize --mirror tsens_calcell_a=1.5 --mirror tsens_calcell_b=2
    build/venv/bin/python -m javrin.sizing resize --mn3 tsens_calcell_b=4
    build/venv/bin/python -m javrin.sizing schematics && make update-netlists
    build/venv/bin/python -m javrin.chain run && build/venv/bin/python -m javrin.chain write
    build/venv/bin/python -m javrin.chain again 'attempt 5' --margin 0.65
    build/venv/bin/python -m javrin.chain keep build/chain/again/attempt_5/result.json

The first resize ran before `resize` grew devices only by instances of their own W and L,
and would be refused now. The chain study (`doc/chain.rst`) chose the non-inverting
summer, the weights and the string. Its later attempts grew cell B's MN3 to four times in
two series levels, set the design LSB to 0.49 C and gave each op-amp its offset target by
its gain to VOUT; attempt 5 meets the trim-range rule with 0.64 code of margin at ss on
the chain with behavioural op-amps. The top level's slots are in `design/floorplan.toml`
(`doc/floorplan.rst`).

The op-amp `tsens_opamp` and the unity buffer `tsens_buffer` are sized to the chain
study's targets and laid out (`doc/opamp.rst`). Their rows (offset over mismatch, gain,
unity-gain frequency, supply current, common-mode range, phase and loop gain in each
instance's loop, and the buffer's transfer and step) run on the extracted views in
`signoff/tsens.toml`. The trim reference `tsens_trimref` (string, mux and the VbREF driver
`tsens_refdriver`) and the bias `tsens_bias` are laid out with their rows on the extracted
views too (`doc/trimref.rst`). The canceler and the top level are not built yet.
`signoff/pending` lists every row, cell, primitive and fault not built or not met,
and `signoff run signoff/tsens.toml` ends `SIGNOFF OPEN` until the list is empty.

To sign off one configuration on a clean clone, type from the project's root:

    make
    signoff run signoff/primitives.toml
    signoff run signoff/tsens.toml

The first `make` builds the venv, the netlists and the layouts (and runs both
configurations once). Each run takes a few minutes, and `-j N` shares it over N cores.
Only a last line of `SIGNOFF PASS` is signed off.
