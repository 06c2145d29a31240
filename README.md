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
through the OpenROAD flow yet. The ring with its band bank is drawn by a Magic script
(`layout/vco.tcl`, plot in `doc/plots/vco_layout.png`), and every bench that holds the ring
simulates its extracted layout.

## Results

Every figure below comes from `signoff run signoff/clockgen.toml` and `signoff run
signoff/ring.toml` (the runs that `make test` does), made on 2026-12-21 by `.ci/run` on a clean
clone of this repository at commit f9e73dd, with an empty HOME. Only the documents (README, pending
list, design review, datasheet, logic, crossing and design notes), the plots (redrawn from that run,
the cold start by `make` at that commit), the plot titles in the Makefile and the tuning plot
script, and the sequencer's power-up comment with its signal's name were edited after that run. The
ring with its band bank is simulated from its extracted layout (capacitance only) in every bench
that holds it. The source column says whether a figure comes from that extracted ring with the other
blocks as schematics (junction areas and estimated wire loads), from the schematics alone, or from
the real-number model, whose blocks were measured the same way at the same corner. Rows that are not
met stand on `signoff/pending` with their reason, and the rows of the OpenROAD flow (setup, hold,
routing) have no source yet. The IP's run ended in SIGNOFF OPEN with 29 of its 37 rows passed and
each of its three faults caught. The ring's own run ended in SIGNOFF PASS: zero DRC errors in
Magic's full rules and the kit's KLayout deck, an LVS match, no unreachable step at tt, ss and ff,
an area of 65874 um2 and 6169 fF of extracted wiring capacitance (most of it in the bias part), and
both of its faults caught.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| lowest band frequency in the tuning window (MHz) | at most 500 | 246.0 | 189.1 | 331.7 | extracted ring |
| highest band frequency in the tuning window (MHz) | at least 1000 | 1621.0 | 1256.2 | 2028.4 | extracted ring |
| least overlap of adjacent bands (%) | at least 5 | 48.6 | 40.2 | 52.6 | extracted ring |
| 50 MHz steps that no band covers | 0 | 0 | 0 | 0 | extracted ring |
| 50 MHz steps that the drawn ring alone leaves uncovered (ring bench) | 0 | 0 | 0 | 0 | extracted layout |
| tuning left to a band chosen at the other temperature extreme (%) | at least 0 | 5.65 | 7.52 | 4.01 | extracted ring |
| feedback ratios that divide wrongly | 0 | 0 | 0 | 0 | extracted ring |
| lock time from reset, worst N, power-up wait included (us) | at most 25 | 23.52 | 25.24 | 23.36 | model |
| least bandwidth after trim (MHz; closed-loop -3 dB, reference phase to output phase, as in every bandwidth row) | at least 1.0 | 1.53 | 1.42 | 1.54 | model |
| greatest bandwidth after trim (MHz) | at most 2.5 | 1.72 | 1.85 | 1.68 | model |
| least phase margin after trim (deg) | at least 45 | 55.0 | 53.9 | 53.0 | model |
| greatest bandwidth at the reset code (MHz) | at most 5.0 | 2.47 | 2.21 | 2.67 | model |
| least bandwidth, trim at the other temperature (MHz) | at least 1.0 | 1.02 | 1.04 | 0.90 | model |
| greatest bandwidth, trim at the other temperature (MHz) | at most 2.5 | 2.59 | 2.72 | 2.45 | model |
| trims that fail at any N and selectable band | 0 | 0 | 0 | 0 | model |
| bandwidth at the top trim override, code 37 (MHz) | at most 5 | 3.52 | 3.08 | 3.91 | model |
| phase margin at the top trim override (deg) | at least 45 | 47.4 | 45.4 | 48.7 | model |
| jitter at 800 MHz, 10 kHz to 25 MHz (ps rms) | at most 14 (ss) |  | 7.95 |  | model, estimate |
| loop locks from a 2 ns phase step (1 = yes) | 1 | 1 | 1 | 1 | extracted ring |
| static phase error (ps) | at most 100 | 14.1 | 30.9 | 2.7 | extracted ring |
| reference spur at 800 MHz (dBc) | at most -35 | -65.2 | -64.6 | -72.0 | extracted ring |
| power, 800 MHz, divide by 2, interpolator on (mW) | at most 16 (tt) | 10.17 |  |  | extracted ring |
| model against the transistor loop on the phase step (%) | at most 20 | 3.6 | 8.7 | 5.1 | model and extracted ring |
| ring frequency in the loop against the model's table (%) | at most 1 | 0.17 | 0.24 | 0.06 | model and extracted ring |
| ring gain in the loop against the model's table (%) | at most 5 | 1.40 | 1.24 | 0.48 | model and extracted ring |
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
125 C and 1.71 V (project row divider_hot_low). The drift bandwidth rows fail at ff (least) and at
tt and ss (greatest), because each band's gain on the drawn ring still changes by 29 to 32 %
between -40 and 125 C, so a trim taken at one extreme leaves the other outside 1.0 to 2.5 MHz
(*Band hold over temperature*). The lock time misses its row at ss by 0.24 us: the worst N locks in band 0
at vctrl 0.713 V, because the drawn ring's top band step at ss is about 17 %, and the loop then
pulls vctrl 0.10 V from vmid before the 128 clean cycles that declare lock (*Ring layout notes*).
The jitter at ss is 7.95 ps, inside the 10 ps stretch row, because the ring re-centred after its
extraction takes more power at 800 MHz at ss than the schematic ring did (4.75 against 3.44 mW in
the noise runs) at much the same figure of merit (147.4 against 146.3 dB, *Noise budget notes*). The loop figures come from the two runs that the specification allows
(*Loop bench notes*), with the detector released just after a reference edge as the
sequencer releases it, and power from a 0.10 us run of the whole IP on transistors at tt. The
model's cold start at tt is in `doc/plots/lock_reset_tt.png`, the phase noise by source at ss in
`doc/plots/phase_noise_ss.png`, the settling run at tt in `doc/plots/lock_tt.png` and the ring's
tuning at tt in `doc/plots/tuning_tt.png`. The crossing corners are in *Crossing corners*.

## Benches and their CPU time

Each bench prints its own CPU time (`cpu_s`), and `make test` prints the sum over every bench run
of each `signoff run`, faults included (`cpu_min total`). The figures below are CPU minutes from the
same sign-off run, on an 8-core machine that ran eight simulations at a time, against each bench's
target.

| bench | tt | ss | ff | mismatch samples at tt | target a run |
|---|---|---|---|---|---|
| `phase` | 13.4 | 13.3 | 17.4 | 60.2 for 8 (6.7 to 9.8 each) | 8, 4 a sample |
| `loop` | 20.1 | 11.7 | 16.7 |  | 8, 12 at tt |
| `model` | 11.0 | 9.3 | 9.2 |  | 6 |
| `fbdiv` | 5.8 | 5.5 | 6.3 |  | 3 |
| `fbdiv` at ff, 125 C, 1.71 V | | | 4.9 | | 3 |
| `vco` | 3.2 | 2.7 | 4.3 |  | 2 |
| `drift` | 2.5 | 2.0 | 3.6 |  | 2 |
| `logic` | 1.0 |  |  |  | 2 |
| `ring` (ring configuration) | 0.7 | 0.6 | 1.0 |  | none set |

The bench runs took 243.6 CPU minutes (`cpu_min total`), of which the three faults took 17.2 (the
logic bench once, the vco bench at every corner for the bias fault and the model bench at ss), and
the ring's configuration 2.3 more with its DRC, LVS and extraction around them. GNU time put the
two whole sign-off runs at 246.8 CPU minutes (`cpu_min whole run`), against the 150 that the run
must fit, and the CI run took 51 minutes on 8 cores. The drawn ring raised the benches that hold it
by a third (loop) to three times (vco) against the schematic ring's run of 2026-12-21 at 5e08f52,
which took 174.8 in all, for two reasons.
Its extracted netlist carries 454 wiring capacitors, and its supply node settles from the operating
point with a time constant near 8 ns, so every bench now reads the ring later: the model's ring
tables after 15 ns (565 CPU seconds of the model bench at tt), the vco, drift and ring points after
10 ns, the loop's gain runs from 48 ns and the noise kicks from 40 periods (*Ring layout notes*).
The phase bench does not hold the ring, and its share moved only with the machine's load. Its cut
belongs to the phase generator's next round. Only the logic bench is within its target. The loop's
ten cycles of pll_core on transistors alone took 305, 229 and 347 CPU seconds, and counting every
ratio once on both bands of the divider is about 117k Newton iterations. The earlier cuts (a
two-point ring table, a 1 ns step cap in the settling run, a power run from the open run's nodes,
device bypass in the ring decks, a held start of the divider chain, ring points that end at their
third rise and the model built at -Og) are in each bench's note, and what is over stays on
`signoff/pending` (cpu_budget). A deck's CPU time moves by about a third with the machine's load,
and these figures are from the sign-off run, with eight benches at a time.

The ring also has a configuration of its own, `signoff/ring.toml`, of kind analog, which judges
the drawn oscillator by DRC (Magic's full rules and the kit's KLayout deck), LVS against its
schematic, its area and the `ring` bench on the extracted netlist at tt, ss and ff. The bench holds
the ring alone, fed by the bias block and loaded on ck and ckb by copies of vcobuf's input stage,
and reads every band at 0.45, 0.85 and 1.25 V. It prints `unreachable_steps` as the vco bench
defines it, and a point that does not oscillate leaves its band covering nothing and adds one to
the figure. `make layout` deletes `build/layout`, runs `layout/vco.tcl` in Magic (which first
compares every device size and port of the schematic with its own table and stops on a
difference), then `layout/extract.tcl` and `layout/merge_fingers.py`, and fails unless a new GDS and
netlist appear. The benches of both configurations simulate that netlist (`extracted`): Magic's
flat, capacitance-only extraction with the parallel fingers of each device merged into one instance,
whose junction totals stay exact. It agrees with signoff's own extraction within 0.010 % on every
band of the ring bench at tt, at an eighth of its CPU time (*Ring layout notes*). `make test`
builds the layout first, and `make layout-plot` draws it into `doc/plots/vco_layout.png` with
KLayout under `$PYTHON_EXE`. `make test` also times each sign-off run with GNU time and prints its
whole CPU (`cpu_min whole run`), which holds Magic, Netgen and KLayout too, beside the bench sum.

## Building and testing

These commands do the work on a fresh machine, from the project's root:

| command | what it does |
|---|---|
| `make` | netlists every cell from its xschem schematic, measures the blocks at tt, runs the model's cold start from reset to lock at N = 16 and writes `doc/plots/lock_reset_tt.png` (about 5 CPU minutes) |
| `make test` | netlists the cells, runs the Python tests, then `signoff run` on every configuration in `signoff/` over every bench at tt, ss and ff, with the mismatch samples and the faults |
| `make typical` | the transistor loop and the ring at tt, with `doc/plots/lock_tt.png` and `doc/plots/tuning_tt.png` |
| `make design-benches` | the single-block design benches at tt (`benches/design.toml`) |
| `make crossings` | each block's shortest bench at the four crossing corners (`benches/crossings.toml`, *Crossing corners*) |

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
| `layout/` | the ring's Magic script, its extraction with merged fingers and the layout plot |
| `signoff/` | the sign-off configurations of the IP and of the drawn ring, the copies of the specification's limits, and the pending list |
| `doc/` | datasheet, design review, logic, crossings, design notes and plots |
| `tests/` | pytest tests of the measurement code; `tests/cases` holds inputs and stand-in model fits, `tests/faults` the deliberate test bugs of the faults |
