Output dividers and buffer
==========================

The output divide is a chain of static CMOS stages. Two ``div2`` pre-dividers give the ring divided by 2 and 4, ``ckmux`` picks the ring or one of them, and ``iqdiv`` divides once more so that its master latch gives I and its slave latch gives Q. Each ``outbuf`` turns a differential clock into a gated CMOS clock that drives 150 fF.

Cells
-----

Every latch is the same differential static latch. Two clocked inverters write the data pair while the latch is open, and two weaker clocked inverters, cross-coupled, hold it while it is closed. Nothing fights while the latch is open, so the latch needs no ratioing and works from 500 MHz down to DC.

``div2`` gates its clock with a NOR and a NAND driven by ``en``, so with ``en`` low the master holds, the slave stays open, and nothing toggles. Its output changes on one clock edge only, so its own duty cycle is 50 % to within the rise and fall mismatch of the output inverters.

``iqdiv`` takes ``ck`` and ``ckb`` straight from the mux with no inverter of its own. The rising edge of I comes from the master's pull-down stack when ``ck`` rises, and the rising edge of Q from the slave's pull-down stack when ``ckb`` rises. Both rails pass through identical paths, so the duty cycle of either rail alone does not enter the quadrature of the rising edges. What does enter is the delay difference between the two rails (from the ring buffer and the mux) and mismatch in the two pull-down stacks and output buffers. Those devices are therefore the wide ones.

``ckmux`` has three identical clocked-inverter branches on each rail, enabled by a static decode of ``sel1 sel0``, and one output inverter a rail.

``outbuf`` has a self-biased complementary receiver (rail-to-rail common mode, no bias pin), two inverters, a falling-edge flip-flop on ``enable`` and a NOR gate into a two-inverter driver. The flip-flop's slave is open only while the clock is low, so the gate can change only while the NOR output is held low and every output pulse is a whole clock phase. An ``enable`` edge close to the sampling edge has half a clock period to resolve before the next rising edge.

.. list-table:: Ports
   :header-rows: 1

   * - Cell
     - Ports
     - Notes
   * - div2
     - ck ckb en q qb vdd vss
     - ``en`` low stops the clock inside and holds the state
   * - ckmux
     - a ab b bb c cb sel0 sel1 out outb vdd vss
     - ``sel1 sel0`` = 01 and 00 pick a, 10 picks b, 11 picks c
   * - iqdiv
     - ck ckb i ib q qb vdd vss
     - Q lags I by 90 degrees
   * - outbuf
     - in inb enable clk vdd vss
     - ``enable`` is asynchronous to the clock

Testbench
---------

``benches/outdiv.sp`` drives the chain from two complementary pulse sources, each through 1 k into two kit-transistor buffers (four inverters a rail). ``iqdiv`` is loaded by two ``outbuf`` cells (I and Q) and each ``outbuf`` by 150 fF. The deck makes seven transient runs: 800 MHz ring at divide 2, 4 and 8, the gate test at divide 2 with ``enable`` toggling every 3.37 ns, 1000 MHz and 500 MHz at divide 2, and 1650 MHz at divide 8 (the pre-dividers at the fastest band). Control pins are driven through kit inverters. Power is averaged over whole output periods from a separate supply source for each block.

.. list-table:: Figures
   :header-rows: 1

   * - Figure
     - Meaning
   * - iq_skew_ps
     - mean error of Q rising edges from a quarter period after I rising edges, 800 MHz ring, divide 2
   * - iq_skew_block_ps
     - the same less the rail error of the bench clock, so mux and ``iqdiv`` alone
   * - duty_err_pct
     - worst distance of the ``outbuf`` output duty cycle from 50 % over every run except the gate test
   * - outdiv_power_mw
     - both ``div2`` (disabled), ``ckmux``, ``iqdiv`` and one ``outbuf`` at divide 2
   * - gate_min_pulse_ns
     - shortest high or low pulse at the ``outbuf`` output in the gate test (``gate_min_pulse_periods`` in output periods)
   * - freq_div2_mhz, freq_div4_mhz, freq_div8_mhz
     - output frequency at each mux setting, 800 MHz ring
   * - ratio_errors
     - runs whose output frequency is more than 0.1 % off the ring divided by the setting
   * - measure_failures
     - runs where an output or I and Q had too few edges to measure; any such run prints no figure for it

Results
-------

Schematics with wire load estimates, run with ``signoff sim signoff/clockgen.toml outdiv --corner C --out build/work/outdiv/so_C`` for each corner C. Power is at the 800 MHz ring. ``ckmux`` carries the charging of the ``iqdiv`` clock gates, which is why it sits above its 0.2 mW share while ``iqdiv`` sits well below its own.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - iq_skew_ps
     - 0.51
     - 0.69
     - 0.28
   * - iq_skew_block_ps
     - 0.11
     - 0.14
     - 0.17
   * - duty_err_pct
     - 1.49
     - 2.22
     - 0.30
   * - gate_min_pulse_ns (periods)
     - 1.221 (0.488)
     - 1.208 (0.483)
     - 1.248 (0.499)
   * - outdiv_power_mw
     - 0.70
     - 0.66
     - 0.75
   * - ckmux, iqdiv, outbuf power (mW)
     - 0.235, 0.180, 0.285
     - 0.223, 0.170, 0.263
     - 0.251, 0.193, 0.311
   * - div2 power, first and second stage (mW, divide 8)
     - 0.119, 0.056
     - 0.111, 0.053
     - 0.129, 0.060
   * - freq_div2/4/8_mhz
     - 400, 200, 100
     - 400, 200, 100
     - 400, 200, 100
   * - ratio_errors, measure_failures
     - 0, 0
     - 0, 0
     - 0, 0

The worst duty cycle error is at the 1000 MHz ring at ss (52.2 %). The single-ended duty cycle of I and Q is 53.4 % at tt, 800 MHz, while the differential crossing that ``outbuf`` sees gives 51.2 %. The shortest pulse in the gate test is a normal clock phase every time, so the gate adds no short pulse at any corner.

Mismatch
--------

No row uses samples yet, so mismatch was run by hand with eight fixed seeds (``.param MC_MM_SWITCH=1``, seeds 1 to 8, tt, divide 2 run only). The bench clock drivers get mismatch too, so the total includes a rail error from the bench that stands in for the ring buffer.

.. list-table:: I to Q rising-edge error at 400 MHz, tt, 8 seeds
   :header-rows: 1

   * - Part
     - Mean (ps)
     - Sigma (ps)
     - Worst (ps)
   * - total, with the bench clock
     - 2.70
     - 2.76
     - 7.37
   * - ckmux and iqdiv (total less the clock rail error)
     - 1.60
     - 1.95
     - 3.43
   * - iqdiv alone (total less the mux rail error)
     - 0.79
     - 1.42
     - 3.11

Each sample is the divide-by-2 run of ``benches/outdiv.sp`` under the tt header with ``MC_MM_SWITCH=1`` and ``.option seed`` set from 1 to 8, run by hand with ``ngspice -b``. Eight seeds give a rough sigma only. Note that the bench clock alone reached 4.9 ps of rail error in one seed, so the ring buffer's own matching matters as much as this chain.

Design failures
---------------

Commented subcircuit line
   The first netlists were written with ``top_subckt``, which this xschem (3.4.7) ignores, so the ``.subckt`` line came out commented. The variable is ``top_is_subckt``. The Makefile now sets it, and every ``.subckt`` line was checked in ``build/cells``.

Bench too slow
   The first bench swept three ring frequencies over all three settings at 100 to 200 points a ring cycle. It timed out after 15 minutes at tt, because each time point costs about 14 ms with about 250 transistors. The runs were cut to the seven above, with 200 points a cycle only where I and Q skew is measured and 50 where only frequency is. A corner now takes about 6 minutes.

Measure lines read as figures
   The power was first taken with ``meas``, whose result lines (``i_pre1 = ...``) were read as figures and changed from run to run. The averages are now taken from ``integ`` of each supply current, and only intended figures are echoed.

Quadrature skew under mismatch
   With the first sizes (0.84/1.68 um latch and buffer devices in ``iqdiv``, 0.84/1.68 um mux branches) eight seeds gave 5.7 ps rms at tt, over the 5 ps limit. Printing the rail error at the bench clock and at the mux output showed that each of the bench clock, the mux and ``iqdiv`` could add up to about 5 ps. The pull-down stacks that set the rising edges in ``iqdiv`` went to 1.5 um, its output buffers to 1.5/4 um, and the mux branches and output inverters were doubled. See the mismatch table for the result.

Single-ended duty of I and Q
   Widening only the ``iqdiv`` pull-down (2.0 um against a 2.5 um pull-up stack) moved the single-ended duty cycle of I to 56 %, because the falling edge then comes much later than the rising edge. The differential crossing stays near 50 %, but a single-ended load would see it. The pull-up stack went to 4 um with a 1.5 um pull-down, which gives about 53.5 %.
