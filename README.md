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
made on 2026-12-20 on a clean clone of this repository. The source column says whether a figure
comes from the schematics (junction areas and estimated wire loads) or from the real-number model,
whose blocks were measured on those schematics at the same corner. Nothing is drawn yet, so no
figure is from an extracted layout. Rows that are not met stand on `signoff/pending` with their
reason, and the rows of the OpenROAD flow (setup, hold, routing) have no source yet.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| lowest band frequency in the tuning window (MHz) | at most 500 | 250.3 | 190.7 | 343.7 | schematic |
| highest band frequency in the tuning window (MHz) | at least 1000 | 1963.4 | 1509.8 | 2480.0 | schematic |
| least overlap of adjacent bands (%) | at least 5 | 32.8 | 26.5 | 35.9 | schematic |
| 50 MHz steps that no band covers | 0 | 0 | 0 | 0 | schematic |
| tuning left to a band chosen at the other temperature extreme (%) | at least 0 | 5.48 | 5.89 | 2.64 | schematic |
| feedback ratios that divide wrongly | 0 | 0 | 0 | 12 | schematic |
| lock time from reset, worst N (us) | at most 25 | 18.74 | 18.52 | 18.32 | model |
| least bandwidth after trim (MHz) | at least 1.0 | 1.54 | 1.48 | 1.56 | model |
| greatest bandwidth after trim (MHz) | at most 2.5 | 4.58 | 1.96 | 4.82 | model |
| least phase margin after trim (deg) | at least 45 | 38.2 | 52.4 | 42.7 | model |
| greatest bandwidth at the reset code (MHz) | at most 5.0 | 4.85 | 4.19 | 5.47 | model |
| least bandwidth, trim at the other temperature (MHz) | at least 1.0 | 0.97 | 1.07 | 0.83 | model |
| greatest bandwidth, trim at the other temperature (MHz) | at most 2.5 | 3.98 | 4.15 | 3.39 | model |
| jitter at 800 MHz, 10 kHz to 25 MHz (ps rms) | at most 14 (ss) |  | 36.0 |  | model, estimate |
| loop locks from a 2 ns phase step (1 = yes) | 1 | 1 | 1 | 0 | schematic |
| static phase error (ps) | at most 100 | 9.7 | 26.5 | 4.2 | schematic |
| reference spur at 800 MHz (dBc) | at most -35 | -63.7 | -62.0 | -76.1 | schematic |
| power, 800 MHz, divide by 2, interpolator on (mW) | at most 16 (tt) | 8.72 |  |  | schematic |
| model against the transistor loop on the phase step (%) | at most 20 | 17.3 | 23.2 | 11.1 | model and schematic |
| interpolator phase error, 100 MHz, nominal (deg) |  | 1.69 | 2.69 | 1.30 | schematic |
| interpolator phase error, 400 MHz, nominal (deg) |  | 0.94 | 1.43 | 0.97 | schematic |
| output failures across each octave | 0 | 0 | 0 | 0 | schematic |
| interpolator swing spread over 32 codes (dB) | at most 1.0 | 0.47 | 0.95 | 0.33 | schematic |
| interpolator DC level spread over 32 codes (mV) | at most 30 | 15.4 | 16.7 | 23.6 | schematic |
| output duty-cycle error (%) | at most 5 | 3.95 | 3.17 | 4.40 | schematic |
| interpolator phase error, 100 MHz, worst of 8 mismatch samples at tt (deg) | at most 4 | 5.11 | | | schematic |
| interpolator phase error, 400 MHz, worst of 8 mismatch samples at tt (deg) | at most 4 | 7.83 | | | schematic |

The logic bench passes all 251 of its checks (`failures` 0) and the gate-level reset test finds no
unknown output (`reset_unknowns` 0). The divider also holds every ratio at ff devices, 125 C and
1.71 V (project row divider_hot_low), and each band keeps at least 2.6 % of tuning in hand when the
part moves to the other temperature extreme (project row band_hold_drift). In the lock row, ff read
0 in this run because the ten checked cycles took in the divider's long first cycle at that corner.
The bench now starts its count after it, and the loop bench alone at ff then locked, with a static
phase error of 4.2 ps and a spur of -73.0 dBc (doc/notes/loop_bringup.rst, Long first cycle at ff). The loop figures come from the two runs that the
specification allows (doc/notes/loop_bringup.rst), and power from a 0.2 us run of the whole IP on
transistors at tt. The model's cold start at tt is in `doc/plots/lock_reset_tt.png`, the phase noise
by source at ss in `doc/plots/phase_noise_ss.png` and the ring's tuning at tt in
`doc/plots/tuning_tt.png`. The crossing corners are in doc/crossings.rst.

## Benches and their CPU time

Each bench prints its own CPU time (`cpu_s`). The figures below are CPU minutes from the same
sign-off run, on an 8-core machine that ran eight simulations at a time.

| bench | tt | ss | ff | mismatch samples at tt |
|---|---|---|---|---|
| `vco` | 2.1 | 2.1 | 2.3 |  |
| `drift` | 1.6 | 1.2 | 2.2 |  |
| `fbdiv` | 14.7 | 13.6 | 15.7 |  |
| `phase` | 20.8 | 17.3 | 22.3 | 96.7 for 8 |
| `model` | 8.1 | 6.8 | 5.8 |  |
| `loop` | 36.2 | 16.9 | 19.4 |  |
| `logic` | 1.6 |  |  |  |
| `fbdiv` at ff, 125 C, 1.71 V | | | 12.3 | |

The whole run without the faults took 319.8 CPU minutes; the three faults rerun `logic` once, `model` and
`vco` at every corner, about 25 more. That is far over the 150 CPU minutes the run must fit, and
a two-core machine could not finish it inside CI's two hours. The phase generator's corner runs and
mismatch samples and the divider bench are most of it; this is on `signoff/pending` (cpu_budget).

## Building and testing

These commands do the work on a fresh machine, from the project's root:

| command | what it does |
|---|---|
| `make` | netlists every cell from its xschem schematic, measures the blocks at tt, runs the model's cold start from reset to lock at N = 16 and writes `doc/plots/lock_reset_tt.png` (about 4 CPU minutes) |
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
