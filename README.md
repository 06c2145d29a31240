# lodestone_iq_clockgen

lodestone_iq_clockgen is a clock generator for a system on chip in SKY130. An integer-N
charge-pump PLL multiplies a 50 MHz reference by N = 10 to 20 into a 0.5 to 1.0 GHz three-stage
pseudo-differential ring with a 4-bit band bank. A phase generator divides the ring by 2, 4 or 8 into
I and Q, and a Cartesian interpolator of weighted I and Q currents places a second clock at any of 32
phases in 11.25 degree steps. It runs from 1.8 V within 5 % either way, from -40 to 125 C.

```
 ref 50 MHz
   |   +-----+ up/dn +--------+ icp +-----------+ vtune +----------------+ ck/ckb +-------------------+
   +-->| pfd |------>| cp     |---->| lpf       |------>| vco + vcobuf   |------->| phase_gen         |--> clk_i
       +-----+       | + UGB  |     | 3rd order |       | 16 bands       |   |    | div2, div2, ckmux,|--> clk_p
          ^          +--------+     | force sw. |       +----------------+   |    | iqdiv, edgeload,  |
          | fb          ^ code      +-----------+            ^ band          |    | interp, outbuf x2 |
          |             |                ^ force             |               |    +-------------------+
       +---------------------+           |                   |               |
       | fbdiv: 4 x div23,   |<---------------------------------------------+
       | retime to ring      |  N
       +---------------------+
   pesample: up about 1 ns after ref, dn about 1 ns after fb, as phase-error samples for the logic
   bias: pump reference (tracks R), ring, interpolator and edge-load currents, force levels 0.50/0.85/1.20 V
   clockgen_logic @ ref: registers, start-up sequencer, band search and recount, gain trim, lock and
   loss of lock, output gates, pfd_rst, interpolator code table and phase stepper
```

The logic (registers, start-up sequencer with its power-up wait, band search with the recount and
reach check, gain trim, lock and loss-of-lock detection on the count and the sampled phase error,
lock time-out, output gating, the detector's reset line and the interpolator's
code table with its phase stepper) is synthesisable SystemVerilog in `rtl/`. The real-number model
in `model/` wraps that logic with the analog blocks, each taking the values that the block benches
measure at the run's corner, and a Python noise budget gives the jitter. The logic has not been
through the OpenROAD flow yet, and the ring is not drawn yet.

## Results

Every figure below comes from `signoff run signoff/clockgen.toml` (the run that `make test` does),
made on 2026-12-21 by `.ci/run` on a clean clone of this repository at commit 5e08f52, with an
empty HOME. Only the README, the pending list, the design review, the benches' notes (one sentence
each with this run's CPU), the noise plot and the datasheet's figures were edited after that run. The source column says whether a figure comes from the schematics (junction areas and
estimated wire loads) or from the real-number model, whose blocks were measured on those schematics
at the same corner. Nothing is drawn yet, so no figure is from an extracted layout. Rows that are
not met stand on `signoff/pending` with their reason, and the rows of the OpenROAD flow (setup,
hold, routing) have no source yet. The run ended in SIGNOFF OPEN with 30 of its 37 rows passed,
and each of its three faults was caught.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| lowest band frequency in the tuning window (MHz) | at most 500 | 243.4 | 186.3 | 330.7 | schematic |
| highest band frequency in the tuning window (MHz) | at least 1000 | 2015.5 | 1563.4 | 2524.2 | schematic |
| least overlap of adjacent bands (%) | at least 5 | 40.9 | 35.1 | 43.9 | schematic |
| 50 MHz steps that no band covers | 0 | 0 | 0 | 0 | schematic |
| tuning left to a band chosen at the other temperature extreme (%) | at least 0 | 6.33 | 10.61 | 4.15 | schematic |
| feedback ratios that divide wrongly | 0 | 0 | 0 | 0 | schematic |
| lock time from reset, worst N, power-up wait included (us) | at most 25 | 23.60 | 24.48 | 23.28 | model |
| least bandwidth after trim (MHz) | at least 1.0 | 1.53 | 1.56 | 1.53 | model |
| greatest bandwidth after trim (MHz) | at most 2.5 | 1.72 | 1.76 | 1.68 | model |
| least phase margin after trim (deg) | at least 45 | 55.6 | 55.1 | 53.6 | model |
| greatest bandwidth at the reset code (MHz) | at most 5.0 | 2.46 | 2.28 | 2.65 | model |
| least bandwidth, trim at the other temperature (MHz) | at least 1.0 | 1.07 | 1.17 | 0.96 | model |
| greatest bandwidth, trim at the other temperature (MHz) | at most 2.5 | 2.48 | 2.55 | 2.40 | model |
| trims that fail at any N and selectable band | 0 | 0 | 0 | 0 | model |
| bandwidth at the top trim override, code 38 (MHz) | at most 5 | 3.70 | 3.29 | 4.10 | model |
| phase margin at the top trim override (deg) | at least 45 | 47.5 | 45.0 | 49.0 | model |
| jitter at 800 MHz, 10 kHz to 25 MHz (ps rms) | at most 14 (ss) |  | 10.30 |  | model, estimate |
| loop locks from a 2 ns phase step (1 = yes) | 1 | 1 | 1 | 1 | schematic |
| static phase error (ps) | at most 100 | 8.3 | 30.6 | 3.7 | schematic |
| reference spur at 800 MHz (dBc) | at most -35 | -60.4 | -63.0 | -65.3 | schematic |
| power, 800 MHz, divide by 2, interpolator on (mW) | at most 16 (tt) | 8.85 |  |  | schematic |
| model against the transistor loop on the phase step (%) | at most 20 | 2.0 | 4.5 | 3.9 | model and schematic |
| ring frequency in the loop against the model's table (%) | at most 1 | 0.33 | 0.35 | 0.12 | model and schematic |
| ring gain in the loop against the model's table (%) | at most 5 | 0.28 | 1.00 | 0.52 | model and schematic |
| interpolator phase error, 100 MHz, nominal (deg) |  | 1.73 | 2.06 | 1.22 | schematic |
| interpolator phase error, 400 MHz, nominal (deg) |  | 1.13 | 1.11 | 0.86 | schematic |
| output failures across each octave | 0 | 0 | 0 | 0 | schematic |
| interpolator swing spread over 32 codes (dB) | at most 1.0 | 0.42 | 0.91 | 0.30 | schematic |
| interpolator DC level spread over 32 codes (mV) | at most 30 | 16.0 | 8.9 | 20.6 | schematic |
| output duty-cycle error (%) | at most 5 | 3.40 | 3.13 | 3.99 | schematic |
| interpolator phase error, 100 MHz, worst of 8 mismatch samples at tt (deg) | at most 4 | 7.90 | | | schematic |
| interpolator phase error, 400 MHz, worst of 8 mismatch samples at tt (deg) | at most 4 | 8.44 | | | schematic |

The logic bench passes every check (`failures` 0, `listed_misses` 0), including rings held 0.1 to
1.0 % fast and slow after lock and while locking, the lock time-out, a band override that tops out
short of its target and a divider that stops on the fastest bands, and the gate-level reset test
finds no unknown output (`reset_unknowns` 0). The divider also holds every ratio at ff devices,
125 C and 1.71 V (project row divider_hot_low). The two drift bandwidth rows each fail at one
corner, because each band's gain still changes by about 28 % between -40 and 125 C, so a trim
taken at one extreme leaves the other just outside 1.0 to 2.5 MHz (doc/notes/drift.rst). The
jitter is 0.30 ps over the 10 ps stretch row since the ring's supply mirror was widened
(doc/notes/noise.rst). The loop figures come from the two runs that the specification allows
(doc/notes/loop_bringup.rst), with the detector released just after a reference edge as the
sequencer releases it, and power from a 0.10 us run of the whole IP on transistors at tt. The
model's cold start at tt is in `doc/plots/lock_reset_tt.png`, the phase noise by source at ss in
`doc/plots/phase_noise_ss.png`, the settling run at tt in `doc/plots/lock_tt.png` and the ring's
tuning at tt in `doc/plots/tuning_tt.png`. The crossing corners are in doc/crossings.rst.

## Benches and their CPU time

Each bench prints its own CPU time (`cpu_s`), and `make test` prints the sum over every bench run
of each `signoff run`, faults included (`cpu_min total`). The figures below are CPU minutes from the
same sign-off run, on an 8-core machine that ran eight simulations at a time, against each bench's
target.

| bench | tt | ss | ff | mismatch samples at tt | target a run |
|---|---|---|---|---|---|
| `phase` | 10.9 | 11.1 | 14.7 | 57.2 for 8 (6.5 to 9.0 each) | 8, 4 a sample |
| `loop` | 15.4 | 8.7 | 13.0 |  | 8, 12 at tt |
| `model` | 4.8 | 4.6 | 4.0 |  | 6 |
| `fbdiv` | 3.8 | 3.6 | 4.6 |  | 3 |
| `fbdiv` at ff, 125 C, 1.71 V | | | 3.3 | | 3 |
| `vco` | 1.1 | 0.9 | 1.5 |  | 2 |
| `drift` | 0.9 | 0.7 | 1.2 |  | 2 |
| `logic` | 0.8 |  |  |  | 2 |
| `ring`, schematic | 0.4 | 0.4 | 0.6 |  | 1 |

The whole run took 174.8 CPU minutes, of which the three faults took 7.7 (the logic bench once,
the vco bench at every corner and the model bench at ss), against the 150 CPU minutes the run must
fit, and 32 minutes on 8 cores. The phase bench is more than half of it, and its cut belongs to
the phase generator's next round. The model, vco, drift and logic benches are within their
targets. The loop bench is over at every corner, because its ten cycles of pll_core on transistors
alone took 268, 211 and 380 CPU seconds of it, and the divider bench is over at every corner,
because counting every ratio once on both bands is about 117k Newton iterations. The cuts of this
release are a two-point ring table, a 1 ns step cap in the settling run and a power run that starts
from the open run's nodes (loop), device bypass in the ring decks (model, vco, drift), a start of
the divider chain held at its end of cycle (fbdiv), ring points that end at their third rise (vco,
drift), and the model built at -Og. Each bench's attempts are in its note, and what is over stays on
`signoff/pending` (cpu_budget). A deck's CPU time moves by about a third with the machine's load,
and these figures are from the sign-off run, with eight benches at a time.

The ring also has a configuration of its own, `signoff/ring.toml`, of kind analog, which judges
the drawn oscillator by DRC, LVS, its area and the `ring` bench on the extracted netlist at tt, ss
and ff. The bench holds the ring alone, fed by the bias block and loaded on ck and ckb by copies of
vcobuf's input stage, and reads every band at 0.45, 0.85 and 1.25 V. It prints `unreachable_steps`
as the vco bench defines it, and a point that does not oscillate leaves its band covering nothing
and adds one to the figure. `make layout` deletes `build/layout`, runs `layout/vco.tcl` in Magic
and fails unless a new `build/layout/vco.gds` appears (or if the script is missing), and `make
test` builds the layout first. `make layout-plot` draws it into `doc/plots/vco_layout.png` with
KLayout under `$PYTHON_EXE`. The ring's CPU row above is from `signoff sim signoff/ring.toml ring
--corner C --schematic` on 2026-12-21 on a loaded machine, not from a sign-off run. `make test`
also times each sign-off run with GNU time and prints its whole CPU (`cpu_min whole run`), which
holds Magic, Netgen and KLayout too, beside the bench sum.

## Building and testing

These commands do the work on a fresh machine, from the project's root:

| command | what it does |
|---|---|
| `make` | netlists every cell from its xschem schematic, measures the blocks at tt, runs the model's cold start from reset to lock at N = 16 and writes `doc/plots/lock_reset_tt.png` (about 5 CPU minutes) |
| `make test` | netlists the cells, runs the Python tests, then `signoff run` on every configuration in `signoff/` over every bench at tt, ss and ff, with the mismatch samples and the faults |
| `make typical` | the transistor loop and the ring at tt, with `doc/plots/lock_tt.png` and `doc/plots/tuning_tt.png` |
| `make design-benches` | the single-block design benches at tt (`benches/design.toml`) |
| `make crossings` | each block's shortest bench at the four crossing corners (`benches/crossings.toml`, doc/crossings.rst) |

`.ci/run` is what CI runs. It installs the Python packages (numpy, scipy, control, matplotlib,
pytest) into `build/venv` and calls `make test`.

The project needs these tools on the machine: ngspice, xschem, Verilator, Icarus Verilog, Yosys
(with read_slang), the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that judges
every figure against the specification's limits. Only a last line of `SIGNOFF PASS` from `signoff
run` is signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`, which
lists every row not yet met with its figure and every part not yet built.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | leaf cells as xschem schematics, with the reason for each size beside the device |
| `spice/` | hand-written levels above the cells: `fbdiv`, `pll_core`, `phase_gen`, `clockgen`, and behavioural stand-ins used by the loop's settling run |
| `rtl/` | the calibration and lock logic, one module a file, top `clockgen_logic` |
| `model/` | the real-number model around the logic, its build and run scripts, the parameter fit, the linear loop and the noise budget |
| `tb/` | the logic's self-checking bench around the model and its gate-level reset test |
| `benches/` | ngspice decks, the command benches (`loop.py`, `model.py`), their measurement code and plot scripts, and the design and crossing configurations |
| `signoff/` | the sign-off configuration, the copies of the specification's limits, and the pending list |
| `doc/` | datasheet, design review, logic, crossings, design notes and plots |
| `tests/` | pytest tests of the measurement code; `tests/cases` holds inputs and stand-in model fits, `tests/faults` the deliberate test bugs of the faults |
