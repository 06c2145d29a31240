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
   bias: pump reference (tracks R), ring, interpolator and edge-load currents, force levels 0.50/0.85/1.20 V
   clockgen_logic @ ref: registers, start-up sequencer, band search and recount, gain trim, lock and
   loss of lock, output gates, pfd_rst, interpolator code table and phase stepper
```

The logic (registers, start-up sequencer, band search with the recount and reach check, gain trim,
lock and loss-of-lock detection, output gating, the detector's reset line and the interpolator's
code table with its phase stepper) is synthesisable SystemVerilog in `rtl/`. The real-number model
in `model/` wraps that logic with the analog blocks, each taking the values that the block benches
measure at the run's corner, and a Python noise budget gives the jitter. The logic has not been
through the OpenROAD flow yet, and the ring is not drawn yet.

## Results

Every figure below comes from `signoff run signoff/clockgen.toml` (the run that `make test` does),
made on 2026-12-21 on a clean clone of this repository at the merge of the CPU cuts (only the
README, the datasheet and the pending list were edited after the run). The source column says
whether a figure comes from the schematics (junction areas and estimated wire loads) or from the real-number model, whose blocks were measured on those schematics
at the same corner. Nothing is drawn yet, so no figure is from an extracted layout. Rows that are not
met stand on `signoff/pending` with their reason, and the rows of the OpenROAD flow (setup, hold,
routing) have no source yet. The run ended in SIGNOFF OPEN with 25 of its 32 rows passed, and each of its
three faults was caught.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| lowest band frequency in the tuning window (MHz) | at most 500 | 248.4 | 189.3 | 340.8 | schematic |
| highest band frequency in the tuning window (MHz) | at least 1000 | 1960.5 | 1508.1 | 2475.8 | schematic |
| least overlap of adjacent bands (%) | at least 5 | 33.4 | 27.1 | 36.6 | schematic |
| 50 MHz steps that no band covers | 0 | 0 | 0 | 0 | schematic |
| tuning left to a band chosen at the other temperature extreme (%) | at least 0 | 5.51 | 5.10 | 2.76 | schematic |
| feedback ratios that divide wrongly | 0 | 0 | 0 | 0 | schematic |
| lock time from reset, worst N (us) | at most 25 | 18.40 | 18.64 | 18.34 | model |
| least bandwidth after trim (MHz) | at least 1.0 | 1.45 | 1.36 | 1.50 | model |
| greatest bandwidth after trim (MHz) | at most 2.5 | 1.71 | 1.83 | 1.67 | model |
| least phase margin after trim (deg) | at least 45 | 55.6 | 54.8 | 53.4 | model |
| greatest bandwidth at the reset code (MHz) | at most 5.0 | 2.26 | 2.08 | 2.41 | model |
| least bandwidth, trim at the other temperature (MHz) | at least 1.0 | 0.94 | 1.07 | 0.82 | model |
| greatest bandwidth, trim at the other temperature (MHz) | at most 2.5 | 2.60 | 2.69 | 2.54 | model |
| jitter at 800 MHz, 10 kHz to 25 MHz (ps rms) | at most 14 (ss) |  | 9.2 |  | model, estimate |
| loop locks from a 2 ns phase step (1 = yes) | 1 | 1 | 1 | 1 | schematic |
| static phase error (ps) | at most 100 | 9.4 | 27.3 | 4.1 | schematic |
| reference spur at 800 MHz (dBc) | at most -35 | -70.1 | -67.3 | -83.2 | schematic |
| power, 800 MHz, divide by 2, interpolator on (mW) | at most 16 (tt) | 8.81 |  |  | schematic |
| model against the transistor loop on the phase step (%) | at most 20 | 5.5 | 6.9 | 9.2 | model and schematic |
| interpolator phase error, 100 MHz, nominal (deg) |  | 1.73 | 2.06 | 1.22 | schematic |
| interpolator phase error, 400 MHz, nominal (deg) |  | 1.13 | 1.11 | 0.86 | schematic |
| output failures across each octave | 0 | 0 | 0 | 0 | schematic |
| interpolator swing spread over 32 codes (dB) | at most 1.0 | 0.42 | 0.91 | 0.30 | schematic |
| interpolator DC level spread over 32 codes (mV) | at most 30 | 16.0 | 8.9 | 20.6 | schematic |
| output duty-cycle error (%) | at most 5 | 3.40 | 3.13 | 3.99 | schematic |
| interpolator phase error, 100 MHz, worst of 8 mismatch samples at tt (deg) | at most 4 | 7.90 | | | schematic |
| interpolator phase error, 400 MHz, worst of 8 mismatch samples at tt (deg) | at most 4 | 8.44 | | | schematic |

The logic bench passes every check (`failures` 0) and the gate-level reset test finds no unknown
output (`reset_unknowns` 0). The divider also holds every ratio at ff devices, 125 C and 1.71 V
(project row divider_hot_low), and each band keeps at least 2.7 % of tuning in hand when the part
moves to the other temperature extreme (project row band_hold_drift). The two drift bandwidth rows
fail because the ring's gain changes by 0.55 to 1.64 between -40 and 125 C, so no trim taken at one
extreme holds the bandwidth inside 1.0 to 2.5 MHz at the other (doc/notes/model.rst). The jitter is
also under the 10 ps stretch row. The loop figures come from the two runs that the specification
allows (doc/notes/loop_bringup.rst), and power from a 0.10 us run of the whole IP on transistors at
tt. The model's cold start at tt is in `doc/plots/lock_reset_tt.png`, the phase noise by source at ss
in `doc/plots/phase_noise_ss.png` and the ring's tuning at tt in `doc/plots/tuning_tt.png`. The
crossing corners are in doc/crossings.rst.

## Benches and their CPU time

Each bench prints its own CPU time (`cpu_s`), and `make test` prints the sum over every bench run
of each `signoff run`, faults included (`cpu_min total`). The figures below are CPU minutes from the
same sign-off run, on an 8-core machine that ran eight simulations at a time.

| bench | tt | ss | ff | mismatch samples at tt |
|---|---|---|---|---|
| `vco` | 2.8 | 2.6 | 3.0 |  |
| `drift` | 1.8 | 1.2 | 3.1 |  |
| `fbdiv` | 6.4 | 6.5 | 6.5 |  |
| `phase` | 15.9 | 16.1 | 21.7 | 65.3 for 8 |
| `model` | 7.6 | 6.7 | 5.5 |  |
| `loop` | 16.2 | 9.8 | 12.5 |  |
| `logic` | 1.7 |  |  |  |
| `fbdiv` at ff, 125 C, 1.71 V | | | 6.7 | |

The whole run took 233.5 CPU minutes, of which the three faults took 13.6 (the logic bench once,
the vco bench at every corner and the model bench at ss). That is over the 150 CPU minutes the run
must fit; the run took 47 minutes on 8 cores. Half of it is the phase bench, whose time points cost
16 to 21 ms each with about 80 of them a nanosecond at the 800 MHz clock's edges (development runs
with `signoff sim` at tt, schematic, in doc/notes/interp.rst, CPU). The cuts of this release (a settled start of the phase bench's sweeps, a ten-cycle loop run
that starts from the open run's state, a shorter power run, a model built as one unit, full ring
tables only for the bands a figure uses, a divider bench whose step follows the ring's period) cut the time points
or Newton iterations of the runs they touch by 2 to 29 % in the development runs before and after
each cut (`signoff sim`, schematic, tables in doc/notes/interp.rst, model.rst and fbdiv.rst). The
total of the sign-off run moved little, because the phase bench's ss and ff runs keep the long
settling and its ff run also pays for the pilot run. This is on `signoff/pending` (cpu_budget).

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
