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
```

The calibration and lock logic (band search, gain trim, lock detect, registers) is not built yet,
and neither is the real-number model. The transistor loop is judged with the band and pump code
preset as that logic would leave them.

## Results

Every figure below is from the schematics, with junction areas and estimated wire loads, made by
`signoff run signoff/clockgen.toml` (the run that `make test` does) on 2026-12-20. Nothing is drawn
yet, so no figure is from an extracted layout. Rows marked open stand on `signoff/pending` with their
reason.

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| lowest band frequency in the tuning window (MHz) | at most 500 | 321.8 | 243.1 | 445.0 | met |
| highest band frequency in the tuning window (MHz) | at least 1000 | 1472.1 | 1158.4 | 1861.5 | met |
| least overlap of adjacent bands (%) | at least 5 | 11.6 | 8.5 | 13.1 | met |
| 50 MHz steps that no band covers | 0 | 0 | 0 | 0 | met |
| feedback ratios that divide wrongly | 0 | 0 | 0 | 0 | met |
| loop locks from a 2 ns phase step (1 = yes) | 1 | 1 | 1 | 1 | met |
| static phase error (ps) | at most 100 | 17.4 | 42.6 | 9.1 | met |
| reference spur at 800 MHz (dBc) | at most -35 | -93.9 | -94.5 | -93.2 | met |
| power, 800 MHz, divide by 2, interpolator on (mW) | at most 16 | 7.97 | | | met |
| interpolator integral phase error, 100 MHz, worst of 8 samples (deg) | at most 4 | 16.4 | | | open |
| interpolator integral phase error, 400 MHz, worst of 8 samples (deg) | at most 4 | 22.7 | | | open |
| output failures across each octave | 0 | 0 | 1 | 0 | open |
| interpolator swing spread over 32 codes (dB) | at most 1.0 | 1.80 | 1.70 | 2.18 | open |
| interpolator DC level spread over 32 codes (mV) | at most 30 | 2.4 | 3.2 | 2.2 | met |
| output duty-cycle error (%) | at most 5 | 3.5 | 10.2 | 6.6 | open |
| tuning left to a band chosen at the other temperature extreme (%) | at least 0 | -10.0 | -4.1 | -13.6 | open |
| lock time, bandwidth, phase margin, jitter, model agreement | | | | | open, model not built |
| logic bench, reset test, slack, routing | | | | | open, logic not built |

The loop figures come from two runs, as the specification allows when the whole pll_core on
transistors would take over 30 minutes a corner (it takes about 50). The settling run holds the
detector, pump, filter and bias on transistors with the ring and divider behavioural, fitted at the
same corner to the transistor ring's tuning and the transistor divider's delay. Static phase error
and spur come from it. A second run holds pll_core wholly on transistors for ten reference cycles
from lock and must show 16 ring cycles in every reference cycle and a pump correction of the right
sign. The loop counts as locked only when the settling run locks and the second run passes. Power comes from a 0.3 us run of the whole IP on transistors (10.4 mW at ff, where no
row holds it). The interpolator figures at 400 MHz are 8.2, 8.5 and 7.8 degrees at tt, ss and ff
without mismatch. The settling transient at tt is in `doc/plots/lock_tt.png` and the ring's tuning
curves at tt in `doc/plots/tuning_tt.png`. The spur figure comes from the settling run, whose
behavioural ring does not load vtune, so it leaves out the transistor ring's kickback; this and
every other open item is on `signoff/pending`.

## Building and testing

Two commands do all the work on a fresh machine, from the project's root:

| command | what it does |
|---|---|
| `make` | netlists every cell from its xschem schematic, runs the loop and ring benches at the typical corner, and writes `doc/plots/lock_tt.png` and `doc/plots/tuning_tt.png` |
| `make test` | netlists the cells, runs the Python tests, then `signoff run signoff/clockgen.toml` over every bench at tt, ss and ff |

`.ci/run` is what CI runs. It installs the Python packages (numpy, scipy, control, matplotlib,
pytest) into `build/venv` and calls `make test`.

The project needs these tools on the machine: ngspice, xschem, the SKY130 PDK under `$PDK_ROOT`,
and `signoff`, the sign-off command that judges every figure against the specification's limits.
Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
everything that failed is on `signoff/pending`, which lists every row not yet met with its figure
and every part not yet built.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | leaf cells as xschem schematics, with the reason for each size beside the device |
| `spice/` | hand-written levels above the cells: `fbdiv`, `pll_core`, `phase_gen`, `clockgen`, and behavioural stand-ins used for bring-up |
| `benches/` | ngspice decks, the loop bench (`loop.py`) and the measurement code (`clockmeas.py`) |
| `signoff/` | the sign-off configuration, the copy of the specification's limits, and the pending list |
| `doc/` | datasheet, design review, design notes and plots |
| `tests/` | pytest tests of the measurement code; `tests/cases` and `tests/fixtures` hold inputs |
