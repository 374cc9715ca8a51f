# Characterization of sky130_iw_sc_hd (Specification S7.3)

`make liberty` writes `lib/sky130_iw_sc_hd__{tt_025C_1v80,ss_100C_1v60,ff_n40C_1v95}.lib`;
`make characterize-kit` runs the same code on the kit's `inv_1` and `dfxtp_1` and compares with the
kit's Liberty.  Code: `itemweave/charlib/` (corners, spice, measure, liberty, flow, check, validate),
`itemweave/charlib/main.py` (`itemweave liberty`), tests `tests/test_liberty.py`.

## What is simulated

| | |
|---|---|
| netlist | Magic extraction **with R and C** (`extract_pex(gds, top, work, rc=True)`) of the generated GDS, in Magic's port order (read with `subckt_ports`).  The extraction is put in a canonical element order, with the two nodes of every R and C sorted (`spice.canonical_netlist`): Magic writes the same coupling capacitors in a different order, and a capacitor's two nodes in either order, from run to run and checkout to checkout, which moved the tables (up to 0.4 % in transitions) and made the libraries irreproducible; with the canonical form two checkouts wrote byte-identical libraries.  Magic's values themselves are not always bit-stable: a later fresh clone extracted one of tdetff_1's 170 capacitors as 0.07957 fF instead of 0.07958 fF. |
| models | kit `libs.tech/combined/sky130.lib.spice`, sections tt / ss / ff, for delays, transitions, internal power, constraints and pin capacitance; leakage with **both** `libs.tech/combined` and `libs.tech/ngspice` (they disagree by up to 1e6x on some off currents, ../shared/TOOLCHAIN.md sec. 9), the larger kept.  Reduced model files (`itemweave.models.model_include`, used by `corners.model_file`): the section's `.param` lines and parameter includes plus only the devices the netlist uses, copied out of the kit at run time (0.1-0.2 s to load instead of 4 s / 15 s).  `test_reduced_models_equal_full_lib` (delays, combined) and `test_comb_leakage_larger_model_file` (leakage, both files): identical numbers (1e-6) with the full sections.  A netlist with another device (the kit dfxtp_1's `special_nfet_01v8`) gets the full `.lib`. |
| corners | tt 25 C 1.80 V, ss 100 C 1.60 V, ff -40 C 1.95 V |
| simulator | ngspice-45 in pipe mode (`ngspice -p`), one process per job, `set num_threads=1` (ngspice's default of 2 OpenMP threads oversubscribed the cores), models loaded once per deck, every measurement by `alter` + `tran`/`op` + `meas` |

## Tables and conventions

* **Indices** are read at run time from the kit's tt library for the same kind of cell (same name;
  aoi21 -> a21oi_1; dual-edge flops -> dfxtp_1/dfxtp_2; `flow.kit_indices`): 7 input slews x 7 loads for
  every delay/transition/power table, 3 x 3 (clock slew x data slew) for setup/hold, 3 clock slews for
  the pulse width.  Templates and per-table `index_1/index_2` are written like the kit's.
* Thresholds as in the kit header: delays 50 %-50 %, transitions 20 %-80 % (`slew_derate_from_library 1`).
  An input of slew *s* is a linear ramp of 0-100 % time *s*/0.6, the kit's `normalized_driver_waveform`.
* **cell_rise/cell_fall/rise_transition/fall_transition** with `timing_sense` from the `@function`
  (`unateness`): for every input **every** sensitizing side-input vector is simulated and the arc is
  written at the **worst** of them, entry by entry (one unconditional arc per input, as the kit writes
  them, with no `when`: STA must be bounded in every state; the first vector in counting order was often
  the fastest, aoi21_1 B1->Y at A1 = A2 = 0 0.57-0.73x the slowest).  A binate arc (mux2i S) gets
  `non_unate`.  The vectors and which one is worst: "Arcs with side inputs" below.
* **Batching**: the 7 loads are 7 instances in one deck (two benches of 4+3, because a small load needs
  fine steps over a short window and a large one a long window), sharing the input source, each with its
  own supply source (for its energy); one transient per slew gives the input rise and fall.  The window is
  taken from the delays at the previous slew and checked: an output not settled within 2 % is re-run with a
  3x window.  Time step: ngspice's truncation-error control made tight (`chgtol=1e-16 trtol=3
  reltol=1e-5`, largest step 100 ps; `rshunt=1e15`: 2 fA per node, without which the initial operating
  point of mux2i_1 and aoi21_1 at ff -40 C has no solution at reltol 1e-5 - it moves the aoi21_1 tables by
  2e-6 of their values); the default `chgtol` of 1e-14 C is larger than a cell's node
  charges and gave 5-30 % transition errors.  The output's 50 % and 20/80 % crossings are found on a
  cubic through the four simulated points around each crossing (`waveform.crossing`), not by `meas`'s
  linear interpolation.  `test_timestep_control`: within 1 % (or 0.5 ps) of a 1 ps-step run.
  Why reltol 1e-5 and the cubic: with `reltol=1e-4` and `meas`, the same deck gave transitions 0.3 %
  apart (a CI machine: 0.14 %, failing the regeneration test) when ngspice ran on glibc's non-FMA
  exp/log (`GLIBC_TUNABLES=glibc.cpu.hwcaps=-AVX2,-FMA,-AVX512F`): the step sequence follows the last
  bits of the maths library.  Measured on all tdetff_1 tt clock-to-Q tables: cubic alone 0.044 %,
  cubic + reltol 1e-5 0.017 % (delays) / 0.003 % (transitions), at 1.9x the CPU time.
  `test_reproducible_across_math_libraries` asks 0.02 % on a sample (the old method: 0.08 %).
* **Input capacitance** = charge from the input source during its ramp / Vdd, rise and fall separately
  (slew index 3), sequential pins averaged over the states of the other input.
* **internal_power** (pJ = pF.V^2): output tables = energy drawn from VPWR and VPB (one source feeds
  both) over the event's window minus C_load.Vdd^2/2, the largest over the sensitizing vectors (the kit's convention: its inv_1 `fall_power` goes to -C.Vdd^2/2 at large loads).
  Sequential input pins: energy from VPWR and VPB for an input edge that does not change Q (clock with D held 0
  and 1; D with the clock held 0 and 1 for flops, GATE=0 for the latch), averaged.  Before a data pin toggles, the clock (gate) is pulsed to the other level and back with D = 0, so that the storage node D cannot reach while the clock is held is at a rail: left to the DC start it floated to an arbitrary level (the dual-edge flops' frozen master), its inverter conducted through the window, and detsff_1's D rise_power came out 0.013 or 0.035 pJ from two checkouts of the same layout.  A dual-edge flop has
  one CLK->Q internal_power group (Liberty has none per clock edge): the larger of its rising- and
  falling-edge tables, entry by entry (they differ by up to 2x; the mean under-stated the worse edge).
* **Leakage** for every `when` state (every input combination; sequential cells every input combination x
  stored state, without the GATE=1, Q!=D states of the latch) = power delivered by all sources (VPWR and the
  inputs held high), the **larger of the two model files** (combined, ngspice); `cell_leakage_power` = the
  average of the states.  Combinational cells: a DC operating point per file (the steady state).
  Sequential cells (Specification S11.2, a sleep-heavy hub stops its clock for ms to s): **one transient per (cell,
  corner, model file)** holding every state as its own instance (`measure.hold_run`).  It starts from `uic`
  with supplies and inputs rising from 0 over 1 ns (no DC start: at the sleep benches' gmin an operating
  point with a dynamic node floating often has none, and the fallback ran with loose tolerances); then D = Q,
  the clock edges that leave the cell holding Q, D to its final value at 8 ns; from the last input change the
  inputs stay static for the corner's longest hold (`itemweave.models.holds_for`: tt 25 C and ff -40 C 100 ns,
  1 ms, 10 ms, 100 ms; ss 100 C 1 us, 100 us, 10 ms).  Step: fine around the edges (input corners are
  breakpoints), then a log grid of 20 breakpoints per decade from 10 ns after the last change (`models.GRID_FROM`) plus one
  at every hold (a dummy PWL source), largest step = longest hold / 200; `method=gear chgtol=1e-16 trtol=3 reltol=1e-4`
  (1e-5 stops with "timestep too small"), no rshunt (1e15 ohm would discharge a 1 fF floating node in ~1 s),
  gmin 1e-18 S.  At each hold the power and Q are read; a state is **held** while Q is within 10 % of VDD of
  the written value, **lost** from the first hold at which it is not.  **Not settled** = the power moved more
  than 5 % between the last two held holds.  Figure per state (`measure.hold_figure`): a state held at every
  hold and settled in both files has a **steady** leakage, its power at the last hold, the larger file (the
  first hold can still carry the write settling: a node left between two off devices charges by leakage, as
  in the static dual-edge flops, 0.3-0.55 nW at 100 ns against 0.005-0.013 nW from 1 ms on at tt; that is
  not what the cell draws asleep); any other state = the largest power over the holds at which it is held,
  over both files; a file that loses it before the first hold contributes nothing; lost before the first
  hold in both files: the first hold's figure (recorded, none happens now).
  Each cell group carries a comment naming the holds, the file and hold of every state's figure, the states
  lost (file, hold) and those not settled (see "Leakage after sleep holds" below).  The earlier method (DC
  operating point after a 20 ns write, floating nets pinned by sources) gave the leakage right after the
  write; it missed the drift of the dual-edge flops' dynamic master nodes (up to 45 uW per cell after 100 ms).
* **gmin** = 1e-16 S (`.option gmin`; leakage operating points with `abstol=1e-16`, `reltol=1e-3`:
  1e-4 did not converge at ff -40 C).  The smallest leakage figures are ~1e-6 nW (1 fW) at ff -40 C,
  ~2e-4 nW at tt; ngspice's default gmin of 1e-12 S adds ~2 pA per node and moved inv_1's tt average by
  > 100 %.  The sleep-hold transients use gmin 1e-18 S: a floating node drifts on the difference of
  femtoampere leakages and gmin takes part (detsff_1 tt: drifting states up to 3.5 % apart between 1e-16 and
  1e-18, 0.04 % between 1e-18 and 1e-19).  `test_leakage_independent_of_gmin`: per state and cell average
  unchanged (1 %, or 2e-5 nW) at a tenth of the gmin for inv_1 (both model files), dlxtp_1 and detsff_1 (sleep
  holds); the same check fails at 1e-12 (inv_1) and at 1e-16 (detsff_1's drifting states).  A state below
  zero (only at ff -40 C, |value| < 1e-5 nW, the numerical floor) is written as 0.
* **Setup / hold** (3 x 3 like the kit): bisection on the data-to-clock offset, started from a
  prediction from the neighbouring entries, to 2 ps.  Flops pass when Q reaches the captured value by
  1.1 x the reference clock->Q delay (the kit's `violation_delay_degrade_pct : 10`) and keeps it; the latch
  passes when it holds the value after closing (`setup_falling`/`hold_falling` on GATE).  These pass/fail
  runs use `chgtol=1e-16 trtol=3 reltol=1e-4`.  Near the boundary clock-to-Q moves by well under 1 ps per ps
  of setup (tdetff_1 ff, slews 1.5 ns: 0.16 ps/ps), so the criterion needs a smooth delay: with the earlier
  `reltol=1e-3` that clock-to-Q was not monotonic in the setup (wiggles of 0.2 ps in a scan at 4 ps steps)
  and the tables were up to 14 ps off.  `.venv/bin/python scripts/cons_reltol.py -j 3 1e-3 1e-4 1e-5`
  (tdetff_1 at ff, every setup/hold table against reltol 1e-5): 1e-3 up to 13.9 ps (hold), 1e-4 up to
  2.5 ps (the search's step is 2 ps); 120 / 247 / 365 s.  The change moved 92 constraint entries of the
  flops and the latch by more than 2 ps (at most 15 ps, detsff_1 ff hold); nothing else moved.
* **min_pulse_width** per clock slew: the cell is set to !v, D=v, then a clock pulse of width w (50 %-50 %);
  the smallest w after which Q=v, worse of v=0/1.  As in the kit's tables the pulse reaches the rail, so
  w >= slew/0.6 (the kit's 0.8333 / 2.5 at 0.5 / 1.5 ns).  High and low pulses for flops, high for the latch.
* **removal/recovery**: none (no cell has an asynchronous set/reset pin).
* **area** = `build(...).cell.width * height` (the areaid.standardc boundary) in um^2.

## Dual-edge flip-flops in Liberty

Liberty has no dual-edge storage element: `ff` has one `clocked_on` expression, and `clocked_on_also` is
the second clock of a master-slave pair (readers treat it so), not "capture on both edges".  OpenSTA takes
timing from the `timing` groups only; the `ff` groups mark the cell as a register.  A single `ff`
clocked on CLK (the earlier form) makes every Liberty-driven tool see a rising-edge flop, and yosys's
`dfflibmap` maps ordinary flops onto it whenever it is the only or the smallest flop.  Chosen (Specification
S7.4; checked with OpenSTA and yosys): one register per clock edge, the output picking the one of the level
the clock is at, which is exactly what the cell does and which no single-edge flop matches:

```
ff ("IQ1","IQ1_N") { clocked_on : "CLK";  next_state : "D"; }
ff ("IQ2","IQ2_N") { clocked_on : "!CLK"; next_state : "D"; }
pin (CLK) { clock : true; timing () { timing_type : min_pulse_width; rise_constraint (high), fall_constraint (low) } }
pin (D)   { timing () { timing_type : setup_rising; ... }   timing () { timing_type : hold_rising; ... }
            timing () { timing_type : setup_falling; ... }  timing () { timing_type : hold_falling; ... } }
pin (Q)   { function : "(CLK&IQ1)|(!CLK&IQ2)";
            timing () { related_pin : "CLK"; timing_type : rising_edge;  timing_sense : non_unate; ... }
            timing () { related_pin : "CLK"; timing_type : falling_edge; timing_sense : non_unate; ... } }
```

OpenSTA (`report_lib_cell`) lists two Reg Clk to Q arcs (^ and v) and setup/hold on both edges;
on a two-flop netlist `report_checks` finds paths launched on the falling edge and captured on the rising
edge and the reverse (half-cycle paths), with the falling-edge setup/hold values
(`test_sta_dual_edge`).  yosys's `dfflibmap` finds no cell for a `$_DFF_P_` or `$_DFF_N_` in this
library (Q is neither IQ nor IQ_N of one register) and stops with "cannot be legalized"; the same
Liberty with a dual-edge cell rewritten in the one-`ff` form maps both flops onto it
(`test_dfflibmap_never_picks_a_dual_edge_cell`, both forms).  yosys cannot infer a dual-edge
flop from RTL: a design instantiates the cell by name.

<!-- BEGIN benchmark (itemweave liberty) -->
Run: `itemweave liberty --jobs 2` (cache emptied first), 14 cells x 3 corners, 8 CPUs on the host, 2 worker processes; host load average 0.9 / 1.7 / 3.4 at the start, load average 1.9 / 2.4 / 3.3 at the end (the host is shared with other jobs).

**Wall time 1248 s (20.8 min)**, of which build + Magic extraction 14 s (cached builds are reused).

| cell | kind | area um^2 | tt_025C_1v80 s | ss_100C_1v60 s | ff_n40C_1v95 s | total s |
|---|---|---|---|---|---|---|
| sky130_iw_sc_hd__aoi21_1 | comb | 7.507 | 6 | 5 | 6 | 17 |
| sky130_iw_sc_hd__buf_1 | comb | 6.256 | 2 | 2 | 2 | 5 |
| sky130_iw_sc_hd__detsff_1 | dff_dual | 27.526 | 120 | 233 | 165 | 518 |
| sky130_iw_sc_hd__detsff_2 | dff_dual | 30.029 | 139 | 210 | 171 | 520 |
| sky130_iw_sc_hd__dlxtp_1 | latch | 20.019 | 75 | 74 | 78 | 227 |
| sky130_iw_sc_hd__inv_1 | comb | 3.754 | 1 | 1 | 1 | 4 |
| sky130_iw_sc_hd__inv_2 | comb | 6.256 | 2 | 2 | 2 | 6 |
| sky130_iw_sc_hd__inv_4 | comb | 10.010 | 4 | 4 | 4 | 12 |
| sky130_iw_sc_hd__mux2i_1 | comb | 13.763 | 18 | 12 | 17 | 46 |
| sky130_iw_sc_hd__nand2_1 | comb | 6.256 | 3 | 3 | 3 | 8 |
| sky130_iw_sc_hd__nand3_1 | comb | 7.507 | 5 | 6 | 5 | 16 |
| sky130_iw_sc_hd__nor2_1 | comb | 6.256 | 3 | 3 | 2 | 8 |
| sky130_iw_sc_hd__tdetff_1 | dff_dual | 35.034 | 161 | 183 | 172 | 516 |
| sky130_iw_sc_hd__tdetff_2 | dff_dual | 30.029 | 171 | 186 | 197 | 554 |

Sum of job times 2459 s (simulation CPU time; single-threaded ngspice per job).

Transient analyses run: arcs 807, ckq 378, cons 10554, mpw 918, pinpow 399.
<!-- END benchmark -->

The table above: `make liberty-bench` (`taskset -c 0,1 itemweave liberty --jobs 2 --no-cache --out lib
--report reports/characterization.md`), on 2 pinned vCPUs of an 8-CPU host while other jobs ran on the other
six (a datasheet run, test runs), after each run got its own work folder (build/charlib/runs/p<pid>).  The
libraries it wrote differ from the ones before it in the 5th-6th digit (within the 0.1 % of the regeneration
check; 10 more setup/hold transients in all).  The run records its wall time in
`reports/figures/characterization.json`, and the target of 15 minutes on 2 CPUs (`targets.toml`:
char-time-2cpus) is listed in `reports/unmet.md` while it is not met (23.8 min now; 29.4 min in the run before).
Earlier measurements with the same code on 6 workers (`taskset -c 0-5 itemweave liberty --jobs 6`): 709-716 s
wall, 4207 s summed job time (more per job than on 2 workers: shared memory bandwidth).  So `make test` does not
re-characterize: it checks provenance and a sample (`itemweave liberty --check`, 679 s on 2 pinned vCPUs in a
fresh clone when last measured), see Tests.

<!-- BEGIN validation (itemweave liberty) -->
Run: `itemweave liberty --kit` (343 s).  Difference = (ours - kit) / |kit|; for kit values below a floor (10 ps, 1 fJ, 0.1 fF, 1 pW) the floor is the denominator.  'mean' is signed (bias), 'mean abs diff' in ps / fJ / fF / pW, 'max' the largest magnitude with (ours, kit) at that entry.  The kit's ss and ff libraries use other indices than its tt library; their tables are interpolated at our (tt) index points.

#### sky130_fd_sc_hd__dfxtp_1, tt_025C_1v80, netlist: kit spice (schematic)

| quantity | n | mean | mean abs | mean abs diff | max | at (ours, kit) |
|---|---|---|---|---|---|---|
| CLK rise_capacitance | 1 | -33.9 % **>15 %** | 33.9 % | 0.636 fF | -33.9 % | (0.001241, 0.001877) |
| CLK fall_capacitance | 1 | -33.9 % **>15 %** | 33.9 % | 0.58 fF | -33.9 % | (0.0011325, 0.001712) |
| CLK min_pulse_width high | 3 | -15.0 % | 15.0 % | 25.3 ps | -45.0 % | (0.092839, 0.16869) |
| CLK min_pulse_width low | 3 | -14.5 % | 14.5 % | 30.2 ps | -43.5 % | (0.11774, 0.20823) |
| CLK rise_power (input) | 7 | -63.6 % **>15 %** | 63.6 % | 11.2 fJ | -65.6 % | (0.0060374, 0.017536) |
| CLK fall_power (input) | 7 | -53.1 % **>15 %** | 53.1 % | 12.1 fJ | -54.1 % | (0.010392, 0.02263) |
| D rise_capacitance | 1 | -36.6 % **>15 %** | 36.6 % | 0.613 fF | -36.6 % | (0.0010609, 0.001674) |
| D fall_capacitance | 1 | -43.0 % **>15 %** | 43.0 % | 0.723 fF | -43.0 % | (0.00095774, 0.001681) |
| D setup_rising rise_constraint | 9 | +35.0 % **>15 %** | 68.3 % | 45.1 ps | +196.1 % | (0.043633, -0.045396) |
| D setup_rising fall_constraint | 9 | +46.0 % **>15 %** | 56.0 % | 49.7 ps | +242.0 % | (0.015347, -0.010809) |
| D hold_rising rise_constraint | 9 | -36.5 % **>15 %** | 71.4 % | 46.3 ps | -185.2 % | (-0.10105, -0.035435) |
| D hold_rising fall_constraint | 9 | -34.4 % **>15 %** | 42.1 % | 48.3 ps | -163.1 % | (-0.15746, -0.059849) |
| D rise_power (input) | 7 | +394.7 % **>15 %** | 394.7 % | 3.95 fJ | +405.4 % | (0.003401, -0.0006531) |
| D fall_power (input) | 7 | +18.4 % **>15 %** | 18.4 % | 1.02 fJ | +21.1 % | (0.0064134, 0.0052975) |
| CLK->Q cell_rise | 49 | -24.0 % **>15 %** | 24.8 % | 108 ps | -45.2 % | (0.28652, 0.52281) |
| CLK->Q cell_fall | 49 | -35.1 % **>15 %** | 35.1 % | 154 ps | -49.6 % | (0.2539, 0.50337) |
| CLK->Q rise_transition | 49 | -3.7 % | 16.3 % | 48.5 ps | -37.5 % | (0.014755, 0.02361) |
| CLK->Q fall_transition | 49 | -18.1 % **>15 %** | 18.1 % | 13.6 ps | -36.9 % | (0.010766, 0.017052) |
| CLK->Q rise_power | 49 | +4.0 % | 4.0 % | 1.76 fJ | +10.6 % | (0.018733, 0.016938) |
| CLK->Q fall_power | 49 | -0.2 % | 2.3 % | 0.425 fJ | -11.6 % | (0.006135, 0.0069405) |
| leakage_power (per state) | 8 | +83.0 % **>15 %** | 83.0 % | 7.04 pW | +127.7 % | (0.018311, 0.008041) |
| cell_leakage_power | 1 | +83.4 % **>15 %** | 83.4 % | 7.04 pW | +83.4 % | (0.015477, 0.0084386) |

#### sky130_fd_sc_hd__inv_1, tt_025C_1v80, netlist: kit spice (schematic)

| quantity | n | mean | mean abs | mean abs diff | max | at (ours, kit) |
|---|---|---|---|---|---|---|
| A rise_capacitance | 1 | -17.9 % **>15 %** | 17.9 % | 0.428 fF | -17.9 % | (0.0019616, 0.00239) |
| A fall_capacitance | 1 | -18.5 % **>15 %** | 18.5 % | 0.41 fF | -18.5 % | (0.0018041, 0.002214) |
| A->Y cell_rise | 49 | +16.7 % **>15 %** | 18.4 % | 86 ps | +34.9 % | (0.29223, 0.21657) |
| A->Y cell_fall | 49 | -25.6 % **>15 %** | 25.6 % | 21 ps | -297.9 % | (-0.062835, 0.031748) |
| A->Y rise_transition | 49 | +9.6 % | 16.5 % | 93 ps | +30.0 % | (1.9077, 1.4679) |
| A->Y fall_transition | 49 | -9.7 % | 9.7 % | 11.7 ps | -33.2 % | (0.0044868, 0.0078064) |
| A->Y rise_power | 49 | -12.0 % | 12.1 % | 1.92 fJ | -31.5 % | (0.0091435, 0.013347) |
| A->Y fall_power | 49 | -18.2 % **>15 %** | 18.2 % | 0.788 fJ | -229.2 % | (-0.0020505, 0.00024139) |
| leakage_power (per state) | 2 | -35.7 % **>15 %** | 38.3 % | 3.88 pW | -73.9 % | (0.002725, 0.010457) |
| cell_leakage_power | 1 | -72.3 % **>15 %** | 72.3 % | 3.85 pW | -72.3 % | (0.0014735, 0.0053267) |

#### sky130_fd_sc_hd__dfxtp_1, ss_100C_1v60, netlist: kit spice (schematic)

| quantity | n | mean | mean abs | mean abs diff | max | at (ours, kit) |
|---|---|---|---|---|---|---|
| CLK rise_capacitance | 1 | -33.1 % **>15 %** | 33.1 % | 0.568 fF | -33.1 % | (0.0011499, 0.001718) |
| CLK fall_capacitance | 1 | -32.4 % **>15 %** | 32.4 % | 0.517 fF | -32.4 % | (0.0010788, 0.001596) |
| CLK min_pulse_width high | 3 | -29.4 % **>15 %** | 29.4 % | 215 ps | -57.0 % | (0.1612, 0.37524) |
| CLK min_pulse_width low | 3 | -31.0 % **>15 %** | 31.0 % | 262 ps | -56.8 % | (0.19635, 0.45434) |
| CLK rise_power (input) | 7 | -65.5 % **>15 %** | 65.5 % | 9.19 fJ | -66.4 % | (0.0045902, 0.01366) |
| CLK fall_power (input) | 7 | -53.1 % **>15 %** | 53.1 % | 9.16 fJ | -53.5 % | (0.0078971, 0.016992) |
| D rise_capacitance | 1 | -34.4 % **>15 %** | 34.4 % | 0.529 fF | -34.4 % | (0.001007, 0.001536) |
| D fall_capacitance | 1 | -45.4 % **>15 %** | 45.4 % | 0.735 fF | -45.4 % | (0.00088515, 0.00162) |
| D setup_rising rise_constraint | 9 | +85.9 % **>15 %** | 141.1 % | 73.7 ps | +952.2 % | (0.086615, -0.0086053) |
| D setup_rising fall_constraint | 9 | -7.6 % | 37.8 % | 81.9 ps | +110.3 % | (0.12306, 0.058524) |
| D hold_rising rise_constraint | 9 | -14.5 % | 54.9 % | 61.3 ps | -227.0 % | (-0.073549, 0.057933) |
| D hold_rising fall_constraint | 9 | -1.5 % | 55.2 % | 56.4 ps | +185.1 % | (0.059491, 0.020869) |
| D rise_power (input) | 7 | +320.7 % **>15 %** | 320.7 % | 3.21 fJ | +336.5 % | (0.0026879, -0.00067672) |
| D fall_power (input) | 7 | +21.5 % **>15 %** | 21.5 % | 0.875 fJ | +23.2 % | (0.0049924, 0.0040539) |
| CLK->Q cell_rise | 49 | -36.7 % **>15 %** | 36.7 % | 339 ps | -50.7 % | (0.27867, 0.56569) |
| CLK->Q cell_fall | 49 | -43.9 % **>15 %** | 43.9 % | 376 ps | -52.9 % | (0.24631, 0.5234) |
| CLK->Q rise_transition | 49 | -18.5 % **>15 %** | 18.5 % | 18.1 ps | -49.6 % | (0.021145, 0.04195) |
| CLK->Q fall_transition | 49 | -33.6 % **>15 %** | 33.6 % | 85.5 ps | -49.2 % | (0.015569, 0.03067) |
| CLK->Q rise_power | 49 | +0.3 % | 1.1 % | 0.47 fJ | +4.1 % | (0.015034, 0.014444) |
| CLK->Q fall_power | 49 | -6.8 % | 6.8 % | 0.985 fJ | -26.7 % | (0.0043889, 0.0059916) |
| leakage_power (per state) | 8 | -99.9 % **>15 %** | 99.9 % | 1.46e+04 pW | -99.9 % | (0.01208, 17.674) |
| cell_leakage_power | 1 | -99.9 % **>15 %** | 99.9 % | 1.46e+04 pW | -99.9 % | (0.012524, 14.652) |

#### sky130_fd_sc_hd__inv_1, ss_100C_1v60, netlist: kit spice (schematic)

| quantity | n | mean | mean abs | mean abs diff | max | at (ours, kit) |
|---|---|---|---|---|---|---|
| A rise_capacitance | 1 | -19.2 % **>15 %** | 19.2 % | 0.443 fF | -19.2 % | (0.0018634, 0.002306) |
| A fall_capacitance | 1 | -21.3 % **>15 %** | 21.3 % | 0.463 fF | -21.3 % | (0.0017107, 0.002174) |
| A->Y cell_rise | 49 | +10.3 % | 14.2 % | 86.3 ps | +35.3 % | (0.35596, 0.26312) |
| A->Y cell_fall | 49 | -30.7 % **>15 %** | 30.7 % | 101 ps | -82.9 % | (0.046227, 0.27081) |
| A->Y rise_transition | 49 | -0.3 % | 14.1 % | 87.9 ps | -34.9 % | (0.015799, 0.024265) |
| A->Y fall_transition | 49 | -24.2 % **>15 %** | 24.2 % | 85.9 ps | -58.0 % | (0.0070048, 0.016683) |
| A->Y rise_power | 49 | -13.4 % | 13.5 % | 1.61 fJ | -34.1 % | (0.0042691, 0.0064747) |
| A->Y fall_power | 49 | -7.8 % | 7.8 % | 0.412 fJ | -49.5 % | (-0.0019356, -0.0012944) |
| leakage_power (per state) | 2 | -99.4 % **>15 %** | 99.4 % | 4.02e+03 pW | -100.0 % | (0.0011049, 7.6447) |
| cell_leakage_power | 1 | -99.9 % **>15 %** | 99.9 % | 4.02e+03 pW | -99.9 % | (0.0028141, 4.0264) |

#### sky130_fd_sc_hd__dfxtp_1, ff_n40C_1v95, netlist: kit spice (schematic)

| quantity | n | mean | mean abs | mean abs diff | max | at (ours, kit) |
|---|---|---|---|---|---|---|
| CLK rise_capacitance | 1 | -30.7 % **>15 %** | 30.7 % | 0.595 fF | -30.7 % | (0.0013421, 0.001937) |
| CLK fall_capacitance | 1 | -33.6 % **>15 %** | 33.6 % | 0.597 fF | -33.6 % | (0.0011817, 0.001779) |
| CLK min_pulse_width high | 3 | -7.0 % | 7.0 % | 5.14 ps | -21.1 % | (0.057682, 0.073116) |
| CLK min_pulse_width low | 3 | -4.5 % | 4.5 % | 4.41 ps | -13.6 % | (0.084049, 0.097283) |
| CLK rise_power (input) | 7 | -61.5 % **>15 %** | 61.5 % | 13.3 fJ | -64.2 % | (0.0075512, 0.02111) |
| CLK fall_power (input) | 7 | -51.2 % **>15 %** | 51.2 % | 14.2 fJ | -52.4 % | (0.012891, 0.027079) |
| D rise_capacitance | 1 | -36.6 % **>15 %** | 36.6 % | 0.64 fF | -36.6 % | (0.0011083, 0.001748) |
| D fall_capacitance | 1 | -42.7 % **>15 %** | 42.7 % | 0.762 fF | -42.7 % | (0.0010213, 0.001783) |
| D setup_rising rise_constraint | 9 | +0.9 % | 48.4 % | 17 ps | +115.4 % | (0.029302, 0.013605) |
| D setup_rising fall_constraint | 9 | +63.5 % **>15 %** | 69.2 % | 43.7 ps | +424.1 % | (0.22273, 0.042495) |
| D hold_rising rise_constraint | 9 | +4.9 % | 86.6 % | 19.8 ps | +301.9 % | (0.032406, 0.0022116) |
| D hold_rising fall_constraint | 9 | -60.7 % **>15 %** | 63.9 % | 25.5 ps | -328.0 % | (-0.06026, -0.014081) |
| D rise_power (input) | 7 | +358.2 % **>15 %** | 358.2 % | 4.07 fJ | +487.4 % | (0.0040139, -0.0008601) |
| D fall_power (input) | 7 | +14.6 % | 17.6 % | 1.22 fJ | +27.4 % | (0.0078465, 0.0061572) |
| CLK->Q cell_rise | 49 | -13.5 % | 22.7 % | 79.1 ps | -51.5 % | (0.11298, 0.23312) |
| CLK->Q cell_fall | 49 | -31.0 % **>15 %** | 31.0 % | 80.9 ps | -57.9 % | (0.091931, 0.21825) |
| CLK->Q rise_transition | 49 | +14.3 % | 25.1 % | 90.8 ps | +35.7 % | (1.5318, 1.1288) |
| CLK->Q fall_transition | 49 | -13.5 % | 13.5 % | 6.93 ps | -27.5 % | (0.009064, 0.012498) |
| CLK->Q rise_power | 49 | +8.0 % | 8.0 % | 3.77 fJ | +19.5 % | (0.026947, 0.022541) |
| CLK->Q fall_power | 49 | +8.3 % | 8.3 % | 1.65 fJ | +55.5 % | (0.012559, 0.008074) |
| leakage_power (per state) | 8 | +174.8 % **>15 %** | 174.8 % | 25.4 pW | +264.5 % | (0.053084, 0.014562) |
| cell_leakage_power | 1 | +174.7 % **>15 %** | 174.7 % | 25.4 pW | +174.7 % | (0.039867, 0.014515) |

#### sky130_fd_sc_hd__inv_1, ff_n40C_1v95, netlist: kit spice (schematic)

| quantity | n | mean | mean abs | mean abs diff | max | at (ours, kit) |
|---|---|---|---|---|---|---|
| A rise_capacitance | 1 | -14.7 % | 14.7 % | 0.353 fF | -14.7 % | (0.0020393, 0.002392) |
| A fall_capacitance | 1 | -14.9 % | 14.9 % | 0.331 fF | -14.9 % | (0.001883, 0.002214) |
| A->Y cell_rise | 49 | +25.9 % **>15 %** | 26.1 % | 105 ps | +54.7 % | (1.2123, 0.78359) |
| A->Y cell_fall | 49 | +1.4 % | 15.7 % | 9.44 ps | +211.0 % | (0.029749, 0.0086452) |
| A->Y rise_transition | 49 | +26.9 % **>15 %** | 28.3 % | 130 ps | +53.7 % | (1.7126, 1.1142) |
| A->Y fall_transition | 49 | -7.1 % | 7.1 % | 4.93 ps | -23.4 % | (0.010415, 0.013603) |
| A->Y rise_power | 49 | -13.6 % | 13.7 % | 3.27 fJ | -45.1 % | (0.015232, 0.027752) |
| A->Y fall_power | 49 | -35.4 % **>15 %** | 35.4 % | 2.61 fJ | -244.0 % | (-0.0027862, -0.0003465) |
| leakage_power (per state) | 2 | +25.9 % **>15 %** | 25.9 % | 1.6 pW | +50.8 % | (0.0094637, 0.0062739) |
| cell_leakage_power | 1 | +50.8 % **>15 %** | 50.8 % | 1.6 pW | +50.8 % | (0.0047449, 0.0031456) |

#### sky130_fd_sc_hd__dfxtp_1, tt_025C_1v80, netlist: Magic R+C extraction of the kit GDS

| quantity | n | mean | mean abs | mean abs diff | max | at (ours, kit) |
|---|---|---|---|---|---|---|
| CLK rise_capacitance | 1 | -5.6 % | 5.6 % | 0.106 fF | -5.6 % | (0.0017715, 0.001877) |
| CLK fall_capacitance | 1 | -1.1 % | 1.1 % | 0.0186 fF | -1.1 % | (0.0016934, 0.001712) |
| CLK min_pulse_width high | 3 | -3.4 % | 3.4 % | 5.75 ps | -10.2 % | (0.15143, 0.16869) |
| CLK min_pulse_width low | 3 | -0.2 % | 0.2 % | 0.379 ps | -0.5 % | (0.2071, 0.20823) |
| CLK rise_power (input) | 7 | -18.8 % **>15 %** | 18.8 % | 3.32 fJ | -20.1 % | (0.014175, 0.017733) |
| CLK fall_power (input) | 7 | -10.5 % | 10.5 % | 2.4 fJ | -12.7 % | (0.021096, 0.024176) |
| D rise_capacitance | 1 | +9.1 % | 9.1 % | 0.153 fF | +9.1 % | (0.0018269, 0.001674) |
| D fall_capacitance | 1 | +1.4 % | 1.4 % | 0.0229 fF | +1.4 % | (0.0017039, 0.001681) |
| D setup_rising rise_constraint | 9 | +40.4 % **>15 %** | 40.4 % | 22.5 ps | +102.1 % | (0.00037598, -0.018134) |
| D setup_rising fall_constraint | 9 | +45.0 % **>15 %** | 45.0 % | 39.5 ps | +231.2 % | (0.014183, -0.010809) |
| D hold_rising rise_constraint | 9 | -28.1 % **>15 %** | 28.8 % | 14.3 ps | -85.2 % | (-0.065641, -0.035435) |
| D hold_rising fall_constraint | 9 | -8.6 % | 13.8 % | 18.2 ps | -54.5 % | (-0.092463, -0.059849) |
| D rise_power (input) | 7 | +591.7 % **>15 %** | 591.7 % | 5.92 fJ | +608.8 % | (0.0054346, -0.0006531) |
| D fall_power (input) | 7 | +102.7 % **>15 %** | 102.7 % | 5.73 fJ | +111.0 % | (0.011178, 0.0052975) |
| CLK->Q cell_rise | 49 | +6.8 % | 7.9 % | 64.6 ps | +20.5 % | (1.5828, 1.3137) |
| CLK->Q cell_fall | 49 | +2.3 % | 3.3 % | 16.2 ps | +5.3 % | (0.86169, 0.81849) |
| CLK->Q rise_transition | 49 | +27.9 % **>15 %** | 27.9 % | 94.9 ps | +30.1 % | (0.061675, 0.047417) |
| CLK->Q fall_transition | 49 | +13.9 % | 13.9 % | 14.1 ps | +26.9 % | (0.021554, 0.016987) |
| CLK->Q rise_power | 49 | +48.7 % **>15 %** | 48.7 % | 16.2 fJ | +98.1 % | (0.033548, 0.016938) |
| CLK->Q fall_power | 49 | +81.1 % **>15 %** | 81.1 % | 14.1 fJ | +237.8 % | (0.020243, 0.0059922) |
| leakage_power (per state) | 8 | +79.8 % **>15 %** | 79.8 % | 6.77 pW | +124.3 % | (0.018037, 0.008041) |
| cell_leakage_power | 1 | +80.2 % **>15 %** | 80.2 % | 6.77 pW | +80.2 % | (0.015207, 0.0084386) |

#### sky130_fd_sc_hd__inv_1, tt_025C_1v80, netlist: Magic R+C extraction of the kit GDS

| quantity | n | mean | mean abs | mean abs diff | max | at (ours, kit) |
|---|---|---|---|---|---|---|
| A rise_capacitance | 1 | +2.0 % | 2.0 % | 0.0488 fF | +2.0 % | (0.0024388, 0.00239) |
| A fall_capacitance | 1 | +1.3 % | 1.3 % | 0.0296 fF | +1.3 % | (0.0022436, 0.002214) |
| A->Y cell_rise | 49 | +36.1 % **>15 %** | 36.1 % | 122 ps | +70.4 % | (0.31242, 0.18335) |
| A->Y cell_fall | 49 | -2.3 % | 8.8 % | 8.58 ps | -120.9 % | (-0.0066233, 0.031748) |
| A->Y rise_transition | 49 | +33.6 % **>15 %** | 33.6 % | 134 ps | +72.9 % | (0.025149, 0.014542) |
| A->Y fall_transition | 49 | +7.9 % | 7.9 % | 10.3 ps | +24.8 % | (0.010288, 0.0078064) |
| A->Y rise_power | 49 | +3.4 % | 4.9 % | 1.51 fJ | -12.8 % | (0.011634, 0.013347) |
| A->Y fall_power | 49 | -2.0 % | 12.7 % | 0.544 fJ | -166.7 % | (-0.0014253, 0.00024139) |
| leakage_power (per state) | 2 | -36.6 % **>15 %** | 37.5 % | 3.88 pW | -74.1 % | (0.0027081, 0.010457) |
| cell_leakage_power | 1 | -72.6 % **>15 %** | 72.6 % | 3.87 pW | -72.6 % | (0.0014569, 0.0053267) |

#### sky130_fd_sc_hd__dfxtp_1, ss_100C_1v60, netlist: Magic R+C extraction of the kit GDS

| quantity | n | mean | mean abs | mean abs diff | max | at (ours, kit) |
|---|---|---|---|---|---|---|
| CLK rise_capacitance | 1 | -0.3 % | 0.3 % | 0.00557 fF | -0.3 % | (0.0017124, 0.001718) |
| CLK fall_capacitance | 1 | +3.6 % | 3.6 % | 0.0579 fF | +3.6 % | (0.0016539, 0.001596) |
| CLK min_pulse_width high | 3 | -20.4 % **>15 %** | 20.4 % | 182 ps | -30.0 % | (0.26276, 0.37524) |
| CLK min_pulse_width low | 3 | -20.4 % **>15 %** | 20.4 % | 214 ps | -29.7 % | (0.83333, 1.1849) |
| CLK rise_power (input) | 7 | -19.2 % **>15 %** | 19.2 % | 2.7 fJ | -21.8 % | (0.011526, 0.014738) |
| CLK fall_power (input) | 7 | -7.2 % | 7.2 % | 1.25 fJ | -8.9 % | (0.016186, 0.017772) |
| D rise_capacitance | 1 | +12.4 % | 12.4 % | 0.191 fF | +12.4 % | (0.0017265, 0.001536) |
| D fall_capacitance | 1 | +2.0 % | 2.0 % | 0.0331 fF | +2.0 % | (0.0016531, 0.00162) |
| D setup_rising rise_constraint | 9 | +97.7 % **>15 %** | 114.5 % | 37.7 ps | +857.3 % | (0.077121, -0.0086053) |
| D setup_rising fall_constraint | 9 | -3.0 % | 20.3 % | 35.5 ps | -68.0 % | (0.041131, 0.12838) |
| D hold_rising rise_constraint | 9 | -11.9 % | 52.3 % | 36.6 ps | +171.5 % | (0.027613, 0.010169) |
| D hold_rising fall_constraint | 9 | +32.9 % **>15 %** | 53.8 % | 31 ps | +335.2 % | (0.090824, 0.020869) |
| D rise_power (input) | 7 | +490.9 % **>15 %** | 490.9 % | 4.91 fJ | +499.4 % | (0.0043522, -0.00064206) |
| D fall_power (input) | 7 | +117.7 % **>15 %** | 117.7 % | 4.8 fJ | +118.7 % | (0.0087664, 0.0040092) |
| CLK->Q cell_rise | 49 | -12.7 % | 12.8 % | 107 ps | -19.5 % | (0.87391, 1.0851) |
| CLK->Q cell_fall | 49 | -13.6 % | 13.6 % | 126 ps | -15.8 % | (0.86544, 1.0272) |
| CLK->Q rise_transition | 49 | +6.8 % | 6.8 % | 44.7 ps | +8.9 % | (0.39428, 0.36216) |
| CLK->Q fall_transition | 49 | -9.1 % | 9.9 % | 50.9 ps | -16.2 % | (1.1646, 1.3894) |
| CLK->Q rise_power | 49 | +45.3 % **>15 %** | 45.3 % | 12.3 fJ | +88.3 % | (0.02666, 0.014159) |
| CLK->Q fall_power | 49 | +74.6 % **>15 %** | 74.6 % | 10.6 fJ | +216.2 % | (0.016841, 0.0053261) |
| leakage_power (per state) | 8 | -99.8 % **>15 %** | 99.8 % | 1.46e+04 pW | -99.8 % | (0.02681, 17.674) |
| cell_leakage_power | 1 | -99.8 % **>15 %** | 99.8 % | 1.46e+04 pW | -99.8 % | (0.028021, 14.652) |

#### sky130_fd_sc_hd__inv_1, ss_100C_1v60, netlist: Magic R+C extraction of the kit GDS

| quantity | n | mean | mean abs | mean abs diff | max | at (ours, kit) |
|---|---|---|---|---|---|---|
| A rise_capacitance | 1 | -0.0 % | 0.0 % | 0.000172 fF | -0.0 % | (0.0023058, 0.002306) |
| A fall_capacitance | 1 | -0.3 % | 0.3 % | 0.00608 fF | -0.3 % | (0.0021679, 0.002174) |
| A->Y cell_rise | 49 | +28.7 % **>15 %** | 28.7 % | 131 ps | +82.3 % | (0.38709, 0.21229) |
| A->Y cell_fall | 49 | -18.2 % **>15 %** | 18.2 % | 74.5 ps | -53.7 % | (0.12538, 0.27081) |
| A->Y rise_transition | 49 | +21.4 % **>15 %** | 21.4 % | 129 ps | +45.9 % | (0.035382, 0.024255) |
| A->Y fall_transition | 49 | -8.9 % | 10.2 % | 59.5 ps | -18.0 % | (0.48258, 0.58823) |
| A->Y rise_power | 49 | +2.7 % | 2.7 % | 0.904 fJ | +6.3 % | (0.0072058, 0.0067797) |
| A->Y fall_power | 49 | +9.3 % | 9.3 % | 0.493 fJ | +41.8 % | (-0.00088065, -0.0015123) |
| leakage_power (per state) | 2 | -99.2 % **>15 %** | 99.2 % | 4.02e+03 pW | -100.0 % | (0.0037886, 7.6447) |
| cell_leakage_power | 1 | -99.9 % **>15 %** | 99.9 % | 4.02e+03 pW | -99.9 % | (0.0051705, 4.0264) |

#### sky130_fd_sc_hd__dfxtp_1, ff_n40C_1v95, netlist: Magic R+C extraction of the kit GDS

| quantity | n | mean | mean abs | mean abs diff | max | at (ours, kit) |
|---|---|---|---|---|---|---|
| CLK rise_capacitance | 1 | -5.5 % | 5.5 % | 0.107 fF | -5.5 % | (0.0018298, 0.001937) |
| CLK fall_capacitance | 1 | -2.8 % | 2.8 % | 0.0497 fF | -2.8 % | (0.0017293, 0.001779) |
| CLK min_pulse_width high | 3 | +13.0 % | 13.0 % | 9.5 ps | +39.0 % | (0.10163, 0.073116) |
| CLK min_pulse_width low | 3 | +17.6 % **>15 %** | 17.6 % | 17.1 ps | +52.7 % | (0.1485, 0.097283) |
| CLK rise_power (input) | 7 | -20.1 % **>15 %** | 20.1 % | 4.39 fJ | -24.4 % | (0.019851, 0.026259) |
| CLK fall_power (input) | 7 | -11.1 % | 11.1 % | 3.16 fJ | -17.6 % | (0.027471, 0.033326) |
| D rise_capacitance | 1 | +7.3 % | 7.3 % | 0.127 fF | +7.3 % | (0.0018754, 0.001748) |
| D fall_capacitance | 1 | -1.9 % | 1.9 % | 0.0332 fF | -1.9 % | (0.0017498, 0.001783) |
| D setup_rising rise_constraint | 9 | +76.9 % **>15 %** | 81.9 % | 21.7 ps | +348.0 % | (0.03965, 0.0048483) |
| D setup_rising fall_constraint | 9 | +18.1 % **>15 %** | 18.1 % | 30.2 ps | +51.7 % | (0.02619, 0.017267) |
| D hold_rising rise_constraint | 9 | -75.8 % **>15 %** | 86.3 % | 14 ps | -370.1 % | (-0.034797, 0.0022116) |
| D hold_rising fall_constraint | 9 | +12.1 % | 17.4 % | 9.62 ps | +87.9 % | (-0.0017008, -0.014081) |
| D rise_power (input) | 7 | +530.0 % **>15 %** | 530.0 % | 6.11 fJ | +708.3 % | (0.0062232, -0.0008601) |
| D fall_power (input) | 7 | +86.6 % **>15 %** | 86.6 % | 5.96 fJ | +114.9 % | (0.013234, 0.0061572) |
| CLK->Q cell_rise | 49 | +25.0 % **>15 %** | 25.0 % | 117 ps | +43.2 % | (1.3495, 0.94219) |
| CLK->Q cell_fall | 49 | +14.2 % | 14.2 % | 40.2 ps | +17.0 % | (0.2554, 0.21825) |
| CLK->Q rise_transition | 49 | +49.4 % **>15 %** | 49.4 % | 132 ps | +52.4 % | (0.052856, 0.034672) |
| CLK->Q fall_transition | 49 | +22.0 % **>15 %** | 22.0 % | 16.5 ps | +39.5 % | (0.017399, 0.012469) |
| CLK->Q rise_power | 49 | +51.1 % **>15 %** | 51.1 % | 19.7 fJ | +105.4 % | (0.039092, 0.019033) |
| CLK->Q fall_power | 49 | +89.5 % **>15 %** | 89.5 % | 17.4 fJ | +285.5 % | (0.023509, 0.0060989) |
| leakage_power (per state) | 8 | +172.7 % **>15 %** | 172.7 % | 25 pW | +262.5 % | (0.052786, 0.014562) |
| cell_leakage_power | 1 | +172.5 % **>15 %** | 172.5 % | 25 pW | +172.5 % | (0.039562, 0.014515) |

#### sky130_fd_sc_hd__inv_1, ff_n40C_1v95, netlist: Magic R+C extraction of the kit GDS

| quantity | n | mean | mean abs | mean abs diff | max | at (ours, kit) |
|---|---|---|---|---|---|---|
| A rise_capacitance | 1 | +6.2 % | 6.2 % | 0.148 fF | +6.2 % | (0.0025404, 0.002392) |
| A fall_capacitance | 1 | +4.7 % | 4.7 % | 0.103 fF | +4.7 % | (0.0023172, 0.002214) |
| A->Y cell_rise | 49 | +45.7 % **>15 %** | 45.7 % | 135 ps | +64.8 % | (1.2915, 0.78359) |
| A->Y cell_fall | 49 | +42.4 % **>15 %** | 42.4 % | 23.9 ps | +455.4 % | (0.054186, 0.0086452) |
| A->Y rise_transition | 49 | +52.4 % **>15 %** | 52.4 % | 167 ps | +105.1 % | (0.021417, 0.010443) |
| A->Y fall_transition | 49 | +9.4 % | 9.4 % | 13.2 ps | +21.8 % | (0.0099117, 0.0077344) |
| A->Y rise_power | 49 | -0.3 % | 8.2 % | 2.77 fJ | -38.4 % | (0.01709, 0.027752) |
| A->Y fall_power | 49 | -22.5 % **>15 %** | 27.8 % | 2.07 fJ | -195.4 % | (-0.015861, -0.0053699) |
| leakage_power (per state) | 2 | +24.8 % **>15 %** | 25.8 % | 1.59 pW | +50.5 % | (0.0094442, 0.0062739) |
| cell_leakage_power | 1 | +50.2 % **>15 %** | 50.2 % | 1.58 pW | +50.2 % | (0.0047257, 0.0031456) |
<!-- END validation -->

### What the validation shows (differences above 15 %)

Two netlists of each kit cell were characterized with the library's code: the kit's schematic spice
(no wiring) and Magic's R+C extraction of the kit's GDS (what our cells get).  The kit's Liberty was
made from extracted layouts with another simulator and model release, so the extraction is the
comparison that tests the method.  At tt against the extraction:

* **The method agrees where the devices agree**: dfxtp_1 CLK->Q cell_rise +6.8 % / cell_fall +2.3 % (mean),
  CLK pin capacitance -5.6 / -1.1 %, D +9.1 / +1.3 %, min_pulse_width -3.4 / -0.2 %; inv_1 cell_fall -2.4 %,
  fall_transition +8 %, pin capacitance +2.0 / +1.3 %, rise/fall internal power +3.4 / -1.9 %.
* **The schematic netlist has no wiring**, hence its pin capacitances (-18 % inv_1, -34..-43 % dfxtp_1),
  CLK pin energies (-54..-64 %) and CLK->Q delays (-24 / -35 %) are low; the extraction brings them to the
  figures above.  The extraction is therefore what the library uses.
* **Rising outputs, inv_1 +36 % cell_rise, +34 % rise_transition (dfxtp_1 Q rise_transition +28 %)**: the pull-up
  of the kit's Liberty is stronger than the sky130 pfet_01v8_hvt models in the kit's ngspice files.  A
  rise_transition at a large load depends on the pull-up current alone, and it is longer with both model
  sets the kit ships (inv_1 extraction at 25 fF, slews 0.053 / 0.28 ns: cell_rise +36 % with
  `libs.tech/combined`, +26 % with `libs.tech/ngspice`; rise_transition +36..41 % / +22..26 %), while the
  nfet side (cell_fall, fall_transition) agrees within 2-8 %.  Not a method error; our
  cells, simulated with the same models, are consistent with themselves.
* **Leakage** (+80 % dfxtp_1, -73 % inv_1 at tt; -99.8 % at ss 100 C): per state the kit's numbers follow other
  models too.  inv_1 with A=0 agrees (0.00020 vs 0.00020 nW); A=1 (pfet off) is 0.0027 vs 0.0105 nW.  At
  100 C the kit's libraries give inv_1 (A=1) 2.3 nW (tt_100C_1v80) and 7.6 nW (ss_100C_1v60), 220x and 730x its 25 C value;
  the kit's models give 0.017 nW at tt 100 C.  The leakage is independent of gmin (test), the state sums
  every source's power, and the DC states are checked on the output.
* **CLK->Q internal power** (+49 % / +81 % against the extraction, +4 % / -0.2 % against the schematic):
  the kit's power tables match a netlist without the extracted wiring while its delays match one with
  it; our output energy includes the charging of the extracted wiring of the internal nodes.
* **D pin internal power** (+5 to +6 fJ absolute): the kit's D rise_power is slightly negative (-0.65 fJ),
  consistent with D toggling while the master latch is closed (CLK=1) only; ours averages CLK=0 (master
  open: the master's nodes switch) and CLK=1.  A convention, 5 fJ in absolute terms.
* **Setup/hold**: the relative numbers are dominated by entries near zero (the floor is 10 ps); the mean
  absolute differences are 15-40 ps at tt, within the spread of the delay-degradation criterion (10 % of
  a ~300 ps CLK->Q).
* **ss and ff**: the kit's ss/ff libraries use other index values; they are interpolated at our points.
  The dfxtp_1 extraction at ss is -13 / -14 % on CLK->Q; inv_1 and the ff corner repeat the pull-up
  difference above (inv_1 ff cell_rise +46 %).

## The Liberty against an independent bench (Specification S8.11)

`itemweave/verify/libbench.py` measures every cell again at tt_025C_1v80 and ss_100C_1v60 with code
of its own (its own Liberty reader, decks, stimulus and ngspice `meas`; nothing of itemweave.charlib):
a small and a mid-table point of every table of every arc (timing and power against the worst
sensitizing vector), every clock edge, pin capacitance and pin power, setup / hold / min_pulse_width
by pass-fail runs at the Liberty value +- a margin, every leakage_power state and
cell_leakage_power.  `make test` runs it (tests/test_libbench.py), with a damaged copy of every
kind caught; the table below is from `make libbench`.

<!-- BEGIN libbench (make libbench) -->
Written by `make libbench` (`python -m itemweave.verify.libbench`).

Bench run: 18 cells x 2 corners, 92 jobs on 3 workers: 187 s wall, 557 s CPU (ngspice 497 s).

| entry type | rows | failing | tolerance | passing rows: most of the tolerance used | largest relative difference | largest difference under the floor | why this tolerance |
|---|---|---|---|---|---|---|---|
| cell_fall | 140 | 0 | 1.0% or 0.0003 ns | 0.22 (inv_4 ss A->Y [3][3]) | 0.22% (inv_4 ss A->Y [3][3]) | 1e-05 (inv_2 ss A->Y [1][1]) | largest spread 0.23 % (inv_4 A->Y ss [3][3]); below 30 ps at most 0.015 ps |
| cell_leakage_power | 36 | 0 | 3.0% or 0.0001 nW | 0.42 (sdetsff_2 tt - -) | 1.26% (sdetsff_2 tt - -) | 1.6e-05 (nand3_1 tt - -) | largest spread 1.3 % (sdetsff_2 tt, its states above); the other cells 0.31 % (inv_4 ss); under the floor 0.064 pW (inv_4 tt) |
| cell_rise | 140 | 0 | 1.0% or 0.0003 ns | 0.53 (aoi21_1 ss A1->Y [1][1]) | 0.53% (aoi21_1 ss A1->Y [1][1]) | - | largest spread 0.52 % (aoi21_1 A1->Y ss [1][1]) |
| fall_capacitance | 70 | 0 | 0.5% or 2e-06 pF | 0.50 (dlxtp_1 ss D (slew) | 0.25% (dlxtp_1 ss D (slew) | - | largest spread 0.24 % (dlxtp_1 D ss) |
| fall_power | 108 | 0 | 3.0% or 0.0001 pJ | 0.51 (aoi21_1 ss A1->Y [1][1]) | 1.36% (tdetff_2 ss CLK->Q [1][1]) | 5.1e-05 (aoi21_1 ss A1->Y [1][1]) | largest spread 1.8 % (tdetff_2 CLK->Q ss: a dynamic flop's clock-edge energy depends on the time since the previous edge, +3.8 % with 1.5 ns, -1.8 % with the bench's 3.5 ns; the Liberty does not state it); under the floor at most 0.051 fJ (aoi21_1 A1->Y ss [1][1]; values cross zero) |
| fall_transition | 140 | 0 | 2.0% or 0.0003 ns | 0.50 (inv_1 ss A->Y [3][3]) | 1.01% (inv_1 ss A->Y [3][3]) | 0.0001 (inv_1 tt A->Y [1][1]) | largest spread 1.00 % (inv_1 A->Y ss [3][3]); below 15 ps at most 0.1 ps |
| hold fall_constraint | 68 | 0 | pass at v+5 ps, fail at v-5 ps | - | - | - | a 1 ps ladder of runs around all 234 setup / hold entries put the bench's boundary in (v - 3 ps, v + 2 ps] |
| hold rise_constraint | 68 | 0 | pass at v+5 ps, fail at v-5 ps | - | - | - | a 1 ps ladder of runs around all 234 setup / hold entries put the bench's boundary in (v - 3 ps, v + 2 ps] |
| leakage_power | 220 | 0 | 3.0% or 0.0001 nW | 0.63 (inv_4 tt !A -) | 1.74% (sdetsff_2 tt D&!CLK&Q -) | 6.3e-05 (inv_4 tt !A -) | largest spread 1.7 % (sdetsff_2 tt D&!CLK&Q: a static flop whose node between two off devices settles by leakage reads 1.7 % apart at 100 ms with the extraction's values to three and to four digits, 0.4 % with both at three); the other cells 0.48 % (inv_4 tt A); under the floor at most 0.076 pW (inv_4 tt !A).  The floor: sub-pW DC readings move with the netlist's numbers, inv_4 tt !A by 0.051 pW (6 %) when the extracted values are rounded to four digits, A by 0.046 pW with Magic's element order |
| min_pulse_width high | 36 | 0 | pass at v+8 ps, fail at v-8 ps (a full-swing pulse: v >= slew/0.6) | - | - | - | a 1 ps ladder around all 26 non-floor pulse widths put the boundary in (v - 4 ps, v + 4 ps]; floors (slew / 0.6) pass at every offset |
| min_pulse_width low | 32 | 0 | pass at v+8 ps, fail at v-8 ps (a full-swing pulse: v >= slew/0.6) | - | - | - | a 1 ps ladder around all 26 non-floor pulse widths put the boundary in (v - 4 ps, v + 4 ps]; floors (slew / 0.6) pass at every offset |
| pin fall_power | 72 | 0 | 1.5% or 0.0001 pJ | 0.07 (dlxtp_1 tt D [3]) | 0.10% (tdetff_1 tt CLK [1]) | 7.3e-06 (dlxtp_1 tt D [3]) | largest spread 0.07 % (tdetff_2 D ss) |
| pin rise_power | 72 | 0 | 1.5% or 0.0001 pJ | 0.33 (tdetff_1 ss D [1]) | 0.01% (dlxtp_1 ss GATE [1]) | 3.3e-05 (tdetff_1 ss D [1]) | largest spread 0.02 %; under the floor at most 0.032 fJ (tdetff_1 D ss) |
| rise_capacitance | 70 | 0 | 0.5% or 2e-06 pF | 0.29 (tdetff_2 ss CLK (slew) | 0.14% (tdetff_2 ss CLK (slew) | - | largest spread 0.12 % (dlxtp_1 D tt) |
| rise_power | 108 | 0 | 3.0% or 0.0001 pJ | 0.19 (nand3_1 ss C->Y [1][1]) | 0.58% (nand3_1 ss C->Y [1][1]) | - | largest spread 0.59 % (nand3_1 C->Y ss [1][1]); the fall_power's 1.8 % holds for both |
| rise_transition | 140 | 0 | 2.0% or 0.0003 ns | 0.56 (inv_1 tt A->Y [3][3]) | 1.11% (inv_1 tt A->Y [3][3]) | - | largest spread 1.12 % (inv_1 A->Y tt [3][3]; meas interpolates linearly between time points) |
| setup fall_constraint | 68 | 0 | pass at v+5 ps, fail at v-5 ps | - | - | - | a 1 ps ladder of runs around all 234 setup / hold entries put the bench's boundary in (v - 3 ps, v + 2 ps] |
| setup rise_constraint | 68 | 0 | pass at v+5 ps, fail at v-5 ps | - | - | - | a 1 ps ladder of runs around all 234 setup / hold entries put the bench's boundary in (v - 3 ps, v + 2 ps] |
| timing_sense | 70 | 0 | exact | - | - | - |  |

| cell | corner | rows | failing |
|---|---|---|---|
| aoi21_1 | ss_100C_1v60 | 54 | 0 |
| aoi21_1 | tt_025C_1v80 | 54 | 0 |
| buf_1 | ss_100C_1v60 | 18 | 0 |
| buf_1 | tt_025C_1v80 | 18 | 0 |
| detsff_1 | ss_100C_1v60 | 63 | 0 |
| detsff_1 | tt_025C_1v80 | 63 | 0 |
| detsff_2 | ss_100C_1v60 | 63 | 0 |
| detsff_2 | tt_025C_1v80 | 63 | 0 |
| dlxtp_1 | ss_100C_1v60 | 55 | 0 |
| dlxtp_1 | tt_025C_1v80 | 55 | 0 |
| inv_1 | ss_100C_1v60 | 18 | 0 |
| inv_1 | tt_025C_1v80 | 18 | 0 |
| inv_2 | ss_100C_1v60 | 18 | 0 |
| inv_2 | tt_025C_1v80 | 18 | 0 |
| inv_4 | ss_100C_1v60 | 18 | 0 |
| inv_4 | tt_025C_1v80 | 18 | 0 |
| mux2i_1 | ss_100C_1v60 | 54 | 0 |
| mux2i_1 | tt_025C_1v80 | 54 | 0 |
| nand2_1 | ss_100C_1v60 | 35 | 0 |
| nand2_1 | tt_025C_1v80 | 35 | 0 |
| nand3_1 | ss_100C_1v60 | 54 | 0 |
| nand3_1 | tt_025C_1v80 | 54 | 0 |
| nor2_1 | ss_100C_1v60 | 35 | 0 |
| nor2_1 | tt_025C_1v80 | 35 | 0 |
| sdetsff_1 | ss_100C_1v60 | 63 | 0 |
| sdetsff_1 | tt_025C_1v80 | 63 | 0 |
| sdetsff_2 | ss_100C_1v60 | 63 | 0 |
| sdetsff_2 | tt_025C_1v80 | 63 | 0 |
| stdetff_1 | ss_100C_1v60 | 63 | 0 |
| stdetff_1 | tt_025C_1v80 | 63 | 0 |
| stdetff_2 | ss_100C_1v60 | 63 | 0 |
| stdetff_2 | tt_025C_1v80 | 63 | 0 |
| tdetff_1 | ss_100C_1v60 | 63 | 0 |
| tdetff_1 | tt_025C_1v80 | 63 | 0 |
| tdetff_2 | ss_100C_1v60 | 63 | 0 |
| tdetff_2 | tt_025C_1v80 | 63 | 0 |

Failing rows: 0
<!-- END libbench -->

## Arcs with side inputs

<!-- BEGIN vectors (itemweave liberty) -->
Written by `itemweave liberty` from the job results (measure.comb_arcs).  Arcs whose output depends on a side input: every sensitizing vector was simulated; the Liberty's arc is the largest over them, entry by entry.  Mid-table (slew and load index 3) cell_rise / cell_fall in ns; * = the largest at that entry.

| cell | corner | arc | vector | sense | cell_rise | cell_fall |
|---|---|---|---|---|---|---|
| aoi21_1 | tt_025C_1v80 | B1->Y | !A1&!A2 | negative | 0.1666 | 0.0792 |
| aoi21_1 | tt_025C_1v80 | B1->Y | !A1&A2 | negative | 0.1976 | 0.0795 |
| aoi21_1 | tt_025C_1v80 | B1->Y | A1&!A2 | negative | 0.2336 * | 0.0799 * |
| aoi21_1 | ss_100C_1v60 | B1->Y | !A1&!A2 | negative | 0.2212 | 0.1058 |
| aoi21_1 | ss_100C_1v60 | B1->Y | !A1&A2 | negative | 0.2701 | 0.1061 |
| aoi21_1 | ss_100C_1v60 | B1->Y | A1&!A2 | negative | 0.3201 * | 0.1065 * |
| aoi21_1 | ff_n40C_1v95 | B1->Y | !A1&!A2 | negative | 0.1409 | 0.0571 |
| aoi21_1 | ff_n40C_1v95 | B1->Y | !A1&A2 | negative | 0.1638 | 0.0574 |
| aoi21_1 | ff_n40C_1v95 | B1->Y | A1&!A2 | negative | 0.1926 * | 0.0581 * |
| mux2i_1 | tt_025C_1v80 | A0->Y | !A1&!S | negative | 0.1957 | 0.1090 * |
| mux2i_1 | tt_025C_1v80 | A0->Y | A1&!S | negative | 0.2329 * | 0.0991 |
| mux2i_1 | tt_025C_1v80 | A1->Y | !A0&S | negative | 0.1964 | 0.1120 * |
| mux2i_1 | tt_025C_1v80 | A1->Y | A0&S | negative | 0.2223 * | 0.0997 |
| mux2i_1 | tt_025C_1v80 | S->Y | !A0&A1 | negative | 0.2556 | 0.1163 |
| mux2i_1 | tt_025C_1v80 | S->Y | A0&!A1 | positive | 0.2759 * | 0.2143 * |
| mux2i_1 | ss_100C_1v60 | A0->Y | !A1&!S | negative | 0.2676 | 0.1556 * |
| mux2i_1 | ss_100C_1v60 | A0->Y | A1&!S | negative | 0.3233 * | 0.1390 |
| mux2i_1 | ss_100C_1v60 | A1->Y | !A0&S | negative | 0.2689 | 0.1601 * |
| mux2i_1 | ss_100C_1v60 | A1->Y | A0&S | negative | 0.3072 * | 0.1395 |
| mux2i_1 | ss_100C_1v60 | S->Y | !A0&A1 | negative | 0.3573 | 0.1739 |
| mux2i_1 | ss_100C_1v60 | S->Y | A0&!A1 | positive | 0.4052 * | 0.3077 * |
| mux2i_1 | ff_n40C_1v95 | A0->Y | !A1&!S | negative | 0.1620 | 0.0805 * |
| mux2i_1 | ff_n40C_1v95 | A0->Y | A1&!S | negative | 0.1904 * | 0.0723 |
| mux2i_1 | ff_n40C_1v95 | A1->Y | !A0&S | negative | 0.1625 | 0.0833 * |
| mux2i_1 | ff_n40C_1v95 | A1->Y | A0&S | negative | 0.1825 * | 0.0733 |
| mux2i_1 | ff_n40C_1v95 | S->Y | !A0&A1 | negative | 0.2085 | 0.0833 |
| mux2i_1 | ff_n40C_1v95 | S->Y | A0&!A1 | positive | 0.2108 * | 0.1639 * |
<!-- END vectors -->

## Leakage after sleep holds (Specification S11.2)

<!-- BEGIN leakage (itemweave liberty) -->
Written by `itemweave liberty` from the job results (measure.comb_leakage / seq_leakage).  Sequential cells: per state the power at the last hold where Q is held at every hold and settled, otherwise the largest power over the holds at which Q is held, the larger of the combined and ngspice model files; 'lost' = Q more than 10 % of VDD off the written value at that hold (file at hold); 'not settled' = moved more than 5 % between the last two holds at which held.

| cell | corner | holds | worst state | nW | file, hold | cell_leakage_power nW | lost | not settled |
|---|---|---|---|---|---|---|---|---|
| detsff_1 | tt_025C_1v80 | 100 ns, 1 ms, 10 ms, 100 ms | D&CLK&!Q | 1.207e+04 | ngspice, 100 ms | 2704 | - | !D&!CLK&!Q, !D&!CLK&Q, D&!CLK&!Q, !D&CLK&!Q, !D&CLK&Q, D&CLK&!Q |
| detsff_1 | ss_100C_1v60 | 1 us, 100 us, 10 ms | D&CLK&!Q | 36.76 | combined, 10 ms | 7.221 | - | !D&!CLK&!Q, !D&!CLK&Q, D&!CLK&!Q, D&!CLK&Q, !D&CLK&!Q, !D&CLK&Q, D&CLK&!Q, D&CLK&Q |
| detsff_1 | ff_n40C_1v95 | 100 ns, 1 ms, 10 ms, 100 ms | !D&CLK&!Q | 4.526e+04 | ngspice, 100 ms | 1.658e+04 | D&!CLK&!Q (ngspice 100 ms); D&CLK&!Q (ngspice 100 ms) | !D&!CLK&!Q, D&!CLK&!Q, !D&CLK&!Q, !D&CLK&Q, D&CLK&!Q |
| detsff_2 | tt_025C_1v80 | 100 ns, 1 ms, 10 ms, 100 ms | D&CLK&!Q | 8665 | ngspice, 100 ms | 2206 | - | !D&!CLK&!Q, !D&!CLK&Q, D&!CLK&!Q, !D&CLK&!Q, !D&CLK&Q, D&CLK&!Q |
| detsff_2 | ss_100C_1v60 | 1 us, 100 us, 10 ms | D&CLK&!Q | 10.61 | combined, 10 ms | 3.859 | - | !D&!CLK&!Q, !D&!CLK&Q, D&!CLK&!Q, D&!CLK&Q, !D&CLK&!Q, !D&CLK&Q, D&CLK&!Q, D&CLK&Q |
| detsff_2 | ff_n40C_1v95 | 100 ns, 1 ms, 10 ms, 100 ms | !D&!CLK&!Q | 4.559e+04 | ngspice, 100 ms | 1.636e+04 | D&!CLK&!Q (ngspice 100 ms); D&CLK&!Q (ngspice 100 ms) | !D&!CLK&!Q, D&!CLK&!Q, !D&CLK&!Q, D&CLK&!Q |
| dlxtp_1 | tt_025C_1v80 | 100 ns, 1 ms, 10 ms, 100 ms | D&GATE&Q | 0.01771 | ngspice, 100 ms | 0.01294 | - | - |
| dlxtp_1 | ss_100C_1v60 | 1 us, 100 us, 10 ms | D&!GATE&!Q | 0.0286 | combined, 10 ms | 0.02616 | - | - |
| dlxtp_1 | ff_n40C_1v95 | 100 ns, 1 ms, 10 ms, 100 ms | D&GATE&Q | 0.06923 | ngspice, 100 ms | 0.04587 | - | - |
| sdetsff_1 | tt_025C_1v80 | 100 ns, 1 ms, 10 ms, 100 ms | !D&CLK&!Q | 0.01256 | combined, 100 ms | 0.01002 | - | - |
| sdetsff_1 | ss_100C_1v60 | 1 us, 100 us, 10 ms | !D&!CLK&!Q | 0.06879 | combined, 10 ms | 0.05443 | - | - |
| sdetsff_1 | ff_n40C_1v95 | 100 ns, 1 ms, 10 ms, 100 ms | !D&CLK&!Q | 0.04389 | ngspice, 100 ms | 0.03167 | - | - |
| sdetsff_2 | tt_025C_1v80 | 100 ns, 1 ms, 10 ms, 100 ms | !D&CLK&!Q | 0.01324 | combined, 100 ms | 0.01048 | - | - |
| sdetsff_2 | ss_100C_1v60 | 1 us, 100 us, 10 ms | !D&!CLK&Q | 0.07852 | combined, 10 ms | 0.05816 | - | - |
| sdetsff_2 | ff_n40C_1v95 | 100 ns, 1 ms, 10 ms, 100 ms | !D&CLK&!Q | 0.04625 | ngspice, 100 ms | 0.03291 | - | - |
| stdetff_1 | tt_025C_1v80 | 100 ns, 1 ms, 10 ms, 100 ms | !D&CLK&!Q | 0.01164 | combined, 100 ms | 0.009581 | - | - |
| stdetff_1 | ss_100C_1v60 | 1 us, 100 us, 10 ms | !D&!CLK&!Q | 0.069 | combined, 10 ms | 0.05265 | - | - |
| stdetff_1 | ff_n40C_1v95 | 100 ns, 1 ms, 10 ms, 100 ms | !D&CLK&!Q | 0.03994 | ngspice, 100 ms | 0.02972 | - | - |
| stdetff_2 | tt_025C_1v80 | 100 ns, 1 ms, 10 ms, 100 ms | !D&CLK&!Q | 0.01254 | combined, 100 ms | 0.009297 | - | - |
| stdetff_2 | ss_100C_1v60 | 1 us, 100 us, 10 ms | !D&!CLK&Q | 0.05105 | combined, 10 ms | 0.04068 | - | - |
| stdetff_2 | ff_n40C_1v95 | 100 ns, 1 ms, 10 ms, 100 ms | !D&CLK&!Q | 0.04699 | ngspice, 100 ms | 0.03257 | - | - |
| tdetff_1 | tt_025C_1v80 | 100 ns, 1 ms, 10 ms, 100 ms | D&!CLK&!Q | 1517 | ngspice, 100 ms | 633.8 | - | !D&!CLK&!Q, D&!CLK&!Q, !D&CLK&!Q, D&CLK&!Q |
| tdetff_1 | ss_100C_1v60 | 1 us, 100 us, 10 ms | D&!CLK&!Q | 1464 | ngspice, 10 ms | 684.2 | !D&!CLK&!Q (combined 1 us); D&!CLK&!Q (combined 1 us); !D&CLK&!Q (combined 1 us); D&CLK&!Q (combined 1 us) | !D&!CLK&!Q, D&!CLK&!Q, !D&CLK&!Q, D&CLK&!Q |
| tdetff_1 | ff_n40C_1v95 | 100 ns, 1 ms, 10 ms, 100 ms | D&!CLK&!Q | 1.222e+04 | combined, 100 ms | 5974 | !D&!CLK&!Q (ngspice 100 ms); D&!CLK&!Q (ngspice 100 ms); !D&CLK&!Q (ngspice 100 ms); D&CLK&!Q (ngspice 100 ms) | !D&!CLK&!Q, D&!CLK&!Q, !D&CLK&!Q, D&CLK&!Q |
| tdetff_2 | tt_025C_1v80 | 100 ns, 1 ms, 10 ms, 100 ms | D&CLK&!Q | 7269 | ngspice, 100 ms | 1447 | D&!CLK&!Q (ngspice 100 ms) | !D&!CLK&!Q, D&!CLK&!Q, !D&CLK&!Q, D&CLK&!Q |
| tdetff_2 | ss_100C_1v60 | 1 us, 100 us, 10 ms | D&CLK&!Q | 1485 | ngspice, 10 ms | 445.1 | !D&!CLK&!Q (combined 1 us); D&!CLK&!Q (combined 1 us, ngspice 10 ms); !D&CLK&!Q (combined 1 us); D&CLK&!Q (combined 1 us) | !D&!CLK&!Q, D&!CLK&!Q, !D&CLK&!Q, D&CLK&!Q |
| tdetff_2 | ff_n40C_1v95 | 100 ns, 1 ms, 10 ms, 100 ms | D&!CLK&!Q | 1.928e+04 | combined, 100 ms | 9269 | !D&!CLK&!Q (ngspice 100 ms); D&!CLK&!Q (ngspice 100 ms); !D&CLK&!Q (ngspice 100 ms); D&CLK&!Q (ngspice 100 ms) | !D&!CLK&!Q, D&!CLK&!Q, !D&CLK&!Q, D&CLK&!Q |

Combinational cells (DC operating point): states in which each model file gave the larger figure, and the largest ratio between the two files (figures below 1e-5 nW, the numerical floor, count as 1e-5 nW).

| corner | combined larger | ngspice larger | largest ratio (cell, state: combined / ngspice nW) |
|---|---|---|---|
| tt_025C_1v80 | 38 | 2 | 1.9 (nor2_1, A&B: 0.002702 / 0.001421) |
| ss_100C_1v60 | 40 | 0 | 2.72 (inv_2, !A: 0.01179 / 0.004334) |
| ff_n40C_1v95 | 22 | 18 | 13.4 (inv_4, !A: -4.886e-06 / 0.0001337) |

Leakage benches: 289 s of job time in all (both model files; every job's `leakage_seconds`).
<!-- END leakage -->

Before (pinned DC operating point right after the write, combined file only) and after (sleep holds, both
files), worst state and `cell_leakage_power` in nW (`git show` of the previous lib/ against this one):

| cell | corner | before: worst state (state) / cell_leakage | after: worst state (state) / cell_leakage |
|---|---|---|---|
| detsff_1 | tt_025C_1v80 | 0.01935 (D&CLK&!Q) / 0.0156 | 12080 (D&CLK&!Q) / 2703 |
| detsff_2 | tt_025C_1v80 | 0.01995 (D&CLK&!Q) / 0.01546 | 8668 (D&CLK&!Q) / 2206 |
| tdetff_1 | tt_025C_1v80 | 0.01502 (D&CLK&!Q) / 0.01238 | 1515 (D&!CLK&!Q) / 633.6 |
| tdetff_2 | tt_025C_1v80 | 0.02245 (D&CLK&!Q) / 0.01737 | 7267 (D&CLK&!Q) / 1447 |
| dlxtp_1 | tt_025C_1v80 | 0.01762 (D&!GATE&Q) / 0.01285 | 0.01772 (D&GATE&Q) / 0.01295 |
| detsff_1 | ss_100C_1v60 | 0.03604 (!D&CLK&Q) / 0.0302 | 36.8 (D&CLK&!Q) / 7.219 |
| detsff_2 | ss_100C_1v60 | 0.04293 (!D&CLK&Q) / 0.03457 | 10.63 (D&CLK&!Q) / 3.864 |
| tdetff_1 | ss_100C_1v60 | 722.4 (!D&CLK&!Q) / 361.2 | 1458 (D&!CLK&!Q) / 683.2 |
| tdetff_2 | ss_100C_1v60 | 718.6 (!D&CLK&!Q) / 358.1 | 1486 (D&CLK&!Q) / 445.3 |
| dlxtp_1 | ss_100C_1v60 | 0.02858 (D&!GATE&!Q) / 0.02614 | 0.0286 (D&!GATE&!Q) / 0.02617 |
| detsff_1 | ff_n40C_1v95 | 0.04792 (D&CLK&!Q) / 0.03868 | 45270 (!D&CLK&!Q) / 16580 |
| detsff_2 | ff_n40C_1v95 | 0.0558 (D&CLK&!Q) / 0.04264 | 45590 (!D&!CLK&!Q) / 16360 |
| tdetff_1 | ff_n40C_1v95 | 0.0376 (D&CLK&!Q) / 0.03032 | 12210 (D&!CLK&!Q) / 5973 |
| tdetff_2 | ff_n40C_1v95 | 0.05958 (D&CLK&!Q) / 0.04416 | 19280 (D&!CLK&!Q) / 9268 |
| dlxtp_1 | ff_n40C_1v95 | 0.04255 (D&GATE&Q) / 0.03334 | 0.06926 (D&GATE&Q) / 0.04589 |

Combinational cells moved by the ngspice file only where it is larger (tt 3 of 40 states, ff -40 C 18 of 40,
ss none; at most 1.9x / 11.8x on states of a few fW).  No state is lost before the first hold in both files.

**Step check** (`test_sleep_leakage_step_check`, and once over every sequential cell at every corner):
the same benches with `STEP_DIV` and `PER_DECADE` both 4x (`models.FINE`): largest difference of a state's
figure 0.19 % (tdetff_1 tt), 0.03 % (tdetff_1 ss); over the five sequential cells at the three corners
0.68 % (tdetff_2 tt, D&!CLK&Q, a 0.014 nW state), the drifting uW states 0.01-0.13 %; no state lost at
another hold; no run needed a "timestep too small" retry.  Tolerance (`measure.STEP_TOL`, `STEP_FLOOR`):
1 % or 1e-5 nW (the regeneration's absolute tolerance), about 1.5x the largest difference seen;
`test_step_check_gate` has a case 0.99x and 1.01x the tolerance.  Two attempts that did not make it: reltol
1e-5 (stops with "timestep too small" at hold/200 and fell back to loose tolerances); a DC start (at gmin 1e-18
the operating point with a floating node failed for detsff_1, and the uic fall-back ran with `reltol=1e-3`:
a drifting state then moved 5 % with gmin/10 instead of 0.04 %).

**Cost.** One transient per (cell, corner, model file), all states in it: 5-16 s per (cell, corner) for both
files (`leakage_seconds` in the job results; 110 s of job time for the whole library incl. the
combinational operating points with both files), against 4-7 s for the pinned-DC method.  Measured
side by side on 4 cores (every cell at every corner, leakage only): old 74 s, new 148 s of job time, so
+35-75 s of CPU per full characterization and the same per `itemweave liberty --check` (its sample runs
every leakage state): about +20-40 s of wall time on 2 CPUs.  This run: full characterization 635 s wall
on 4 workers (2484 s of job time), `itemweave liberty --check --jobs 4` 205 s (previously 432 s on 2 CPUs).

## Off-grid re-simulation (tt, `test_offgrid_resimulation`)

One arc per cell, re-simulated at 70 % between the 3rd and 4th index of both axes (slew 0.1017 ns, load
between the 3rd and 4th load index of the cell) with the characterization code, against the bilinear
interpolation of the table.  The same check on a copy with one delay halved (cell_rise at the 4th/4th
grid point, weight 0.49) fails for every cell:

| cell | arc | slew ns | load pF | cell_rise sim / table / error | cell_fall sim / table / error | damaged copy: cell_rise error |
|---|---|---|---|---|---|---|
| aoi21_1 | A1->Y combinational | 0.1017 | 0.00506 | 0.2014 / 0.2023 / 0.4 % | 0.0990 / 0.0990 / 0.0 % | 27 % (caught) |
| buf_1 | A->X combinational | 0.1017 | 0.00660 | 0.1465 / 0.1455 / 0.6 % | 0.1555 / 0.1551 / 0.2 % | 28 % (caught) |
| detsff_1 | CLK->Q rising_edge | 0.1017 | 0.00733 | 0.2593 / 0.2591 / 0.1 % | 0.2754 / 0.2747 / 0.3 % | 27 % (caught) |
| detsff_2 | CLK->Q rising_edge | 0.1017 | 0.00989 | 0.2624 / 0.2618 / 0.2 % | 0.2697 / 0.2687 / 0.4 % | 27 % (caught) |
| dlxtp_1 | D->Q combinational | 0.1017 | 0.00729 | 0.2415 / 0.2405 / 0.4 % | 0.3199 / 0.3183 / 0.5 % | 27 % (caught) |
| inv_1 | A->Y combinational | 0.1017 | 0.00773 | 0.1300 / 0.1298 / 0.1 % | 0.0758 / 0.0741 / 2.1 % | 29 % (caught) |
| inv_2 | A->Y combinational | 0.1017 | 0.01032 | 0.1061 / 0.1059 / 0.2 % | 0.0627 / 0.0608 / 3.0 % | 29 % (caught) |
| inv_4 | A->Y combinational | 0.1017 | 0.01331 | 0.0934 / 0.0928 / 0.7 % | 0.0545 / 0.0528 / 3.0 % | 30 % (caught) |
| mux2i_1 | A0->Y combinational | 0.1017 | 0.00488 | 0.1709 / 0.1713 / 0.2 % | 0.0956 / 0.0955 / 0.2 % | 28 % (caught) |
| nand2_1 | A->Y combinational | 0.1017 | 0.00743 | 0.1336 / 0.1337 / 0.0 % | 0.0997 / 0.0992 / 0.4 % | 29 % (caught) |
| nand3_1 | A->Y combinational | 0.1017 | 0.00699 | 0.1415 / 0.1415 / 0.0 % | 0.1290 / 0.1291 / 0.0 % | 28 % (caught) |
| nor2_1 | A->Y combinational | 0.1017 | 0.00543 | 0.1948 / 0.1952 / 0.2 % | 0.0755 / 0.0743 / 1.6 % | 28 % (caught) |
| tdetff_1 | CLK->Q rising_edge | 0.1017 | 0.00733 | 0.2239 / 0.2232 / 0.3 % | 0.2933 / 0.2918 / 0.5 % | 27 % (caught) |
| tdetff_2 | CLK->Q rising_edge | 0.1017 | 0.00989 | 0.2038 / 0.2029 / 0.4 % | 0.2872 / 0.2855 / 0.6 % | 27 % (caught) |

## Findings for the cell designers

* **Sleep holds (Specification S11.2)**: every dual-edge flop keeps a low on a floating master node.  With the clock
  stopped the node drifts up and the following inverter conducts: after 100 ms at tt 25 C the states with
  Q = 0 draw 0.6-12 uW (worst detsff_1 12.1 uW, tdetff_1 1.5 uW), detsff_1/_2 also 40-200 nW in Q = 1
  states, against 0.01-0.02 nW right after the write.  At ff -40 C 1.95 V the drift is faster than at tt
  (in both model files): up to 45 uW at 100 ms, and in the ngspice file the Q = 0 states of tdetff_1/_2 and
  two of detsff_1/_2 are lost at 100 ms (at tt: tdetff_2 D&!CLK&!Q, ngspice, 100 ms).  At ss 100 C the combined file (its ss pfet_01v8_hvt leaks uA,
  ../shared/TOOLCHAIN.md sec. 9) loses tdetff_1/_2's Q = 0 states before 1 us and gives ~690 nW in their
  Q = 1, D = 0 states; with the ngspice file those states draw 0.1-1.5 uW at 10 ms (tdetff_2 D&!CLK&!Q lost at
  10 ms).  The static latch dlxtp_1 is unchanged (0.013-0.069 nW).  The cells' `cell_leakage_power`
  (mean of the states) is now 0.6-17 uW: a design with these flops in a sleeping hub needs a static hold
  of the low (or a clock that parks in a state whose value is static).  Why the ff -40 C drift is faster
  than tt 25 C was not investigated further (a temperature-insensitive junction / GIDL leakage at 1.95 V
  is the likely cause).
* Setup/hold of the dual-edge flops grow with the data slew faster than the kit's dfxtp (e.g. tdetff_1
  tt setup 0.15 / 0.35 / 0.56 ns for D slews 0.01 / 0.5 / 1.5 ns): the transmission-gate masters follow a slow D.
* Setup/hold searches depended on where they started by more than their 2 ps step in a few entries: a
  first version of the sampled check re-ran only the slowest-clock row of each table (its search starting
  from the full bracket instead of the guess from the rows above) and found tdetff_1 ff setup (clock and D
  slew 1.5 ns) 0.428 ns against the committed 0.416 ns, among 5 such differences.  Cause: the pass/fail
  runs' `reltol=1e-3` (see Setup / hold above: clock-to-Q not monotonic in the setup there).  Now 1e-4.
  The check still replays the searches in their order (first row), so it compares like with like.
* **Static flops and the ss corner**: the stdetff PMOS keepers were first drawn at the paper's W 0.42 / L 0.5,
  a pfet_01v8_hvt bin that the combined model file gets wrong at ss 100 C (off 439 nA, on 52 uA against the
  ngspice file's 100 fA and 8.8 uA; L 0.45 and 0.6 stop its parameter check): the ss Liberty gave 1372 nW in
  the states holding two lows.  At L 0.8 both files agree and the cells hold every state at 0.05-0.07 nW at
  ss.  tdetff_1/_2 keep the paper's L 0.5 (their ss figures above carry the same bin).
* **Data-pin capacitance of the transmission-gate flops**: the pin capacitance is the charge during the
  input ramp; behind an open transmission gate the storage node keeps charging after the ramp ends.  The
  datasheet's bench measured the D driver delivering the charge of 10-16 fF per rising edge against the
  Liberty's D rise_capacitance of 3.8-6.3 fF (the clock pin 11 % above its Liberty capacitance).  The
  Liberty follows the kit's definition; a driver sized from it sees a slower edge than STA assumes.

## Tests (`tests/test_liberty.py`, 42 tests)

* OpenSTA `sta -no_init -no_splash -exit` reads each lib/*.lib and reports every cell with no `Error`/`Warning`
  line; the same check flags a damaged copy (unknown pin in a `when`; a syntax error).
* OpenSTA times a two-flop netlist of dual-edge flops with launch/capture on both edges.
* Every cell of cells/ with a header is in each library, with the area of its built boundary; 7x7 tables on
  the kit's indices.
* Is lib/ current (`make test` stage `itemweave liberty --check`, then `test_library_is_current` through
  the cache; code `itemweave/charlib/regen.py`).  A full re-characterization is about an hour of CPU, so
  the check has two parts.  (1) Provenance, exact: `itemweave liberty` writes
  `lib/sky130_iw_sc_hd.charkeys`, per job (cell, corner, part) the hash of everything its numbers depend
  on and its named parts (`flow.key_parts`, `regen.netlist_parts`): the project's - the GDS and our
  extraction scripts (the extraction's input, not the netlist text, see the tdetff_1 capacitor above), the
  charlib simulation sources (Python without its comments: a comment edit changes no key), cell, corner and
  part, the table indices read from the kit - and the machine's - Magic's version with the
  kit's tech and rc files, the models by content (kit location replaced by a name), the ngspice version;
  and the sha256 of each .lib.  The check rebuilds and re-extracts every cell and compares.  A project part
  that differs, a missing job or an edited file is stale: the check fails.  The first CI run of this check
  (8 CPUs, another machine) found every job's key different while the sampled re-simulation agreed; the
  keys then held one hash per job, so which input differed could not be told, and kit files entered by
  their resolved absolute path.  Now kit files enter by their name in the kit, and a job whose key
  differs only in the machine's parts is not called stale: the keys then no longer vouch for the numbers
  outside the sample, so the check characterizes everything again and compares every number
  (`check.compare_libraries`), about 30 min more on 2 cores.
  (2) Sampled re-simulation: every job runs again on a subset of its indices that replays decks and
  searches of the full run exactly (`regen.sample_indices`: the first load bench at the first three slews of
  every delay, transition and power table; the first two setup/hold entries of the fastest clock; the first
  pulse width; pin powers at the first three slews; every leakage state) and `check.compare_sampled`
  compares the numbers with the committed tables at the same index values, every number within 0.1 % or
  1e-5 of its unit, setup/hold within the 2 ps of their search.  On this host the sampled decks give
  bit-identical numbers; the tolerance is for another CPU.  Failure tests: `test_provenance_check_can_fail`
  (each project part changed, the combined key alone, a missing job, a 0.01 % edit at a table point the
  sample does not visit: stale; each machine part changed: reported apart),
  `test_machine_difference_compares_every_number` (then every number is compared: a 1 % edit outside the
  sample is found), `test_sampled_comparison_can_fail` (a halved delay, a missing index value, a
  removed leakage state), `test_library_comparison_can_fail` (the full comparison: a halved delay, a
  1 % leakage change, a removed state).  `make liberty-regen` re-characterizes everything into
  its run folder (build/charlib/runs/p<pid>/regen) and compares every number (`check.compare_libraries`).
* Off-grid re-simulation per cell and the damaged copy (above).
* Leakage independent of gmin (and dependent at 1e-12; the sleep benches' drifting states at 1e-16); reduced
  model file = full kit .lib section (delays with the combined file, leakage with both); time-step control
  within 1 % of 1 ps steps; Liberty reader/writer round trip and interpolation.
* Sleep-hold leakage: `test_hold_figure_rules` (largest over the held holds, over both files; a file losing the
  state contributes the holds before; lost before the first hold in one file / in both; Q just inside and just
  past 10 % of VDD; settled / not settled around 5 %), `test_comb_leakage_larger_model_file` (a combinational
  state = the larger file's operating point), `test_lib_leakage_comments` (every cell of every committed library
  carries the comment with its corner's holds, both files, lost and not-settled states),
  `test_sleep_leakage_step_check[tt, ss]` (tdetff_1, every state with FINE = 4x smaller largest steps and 4x
  more breakpoints per decade: within 1 % and lost at the same holds) and `test_step_check_gate` (the gate of
  that check, `measure.step_differences`: a figure 0.99x the tolerance off passes, 1.01x fails, also at the
  1e-5 nW floor; a different lost-at hold fails).

## Wiring

* CLI: `itemweave liberty [--jobs N] [--corners ...] [--cells ...] [--no-cache]` ->
  `itemweave/charlib/main.py` (or `itemweave.charlib.characterize(paths, corners, out_dir, jobs)`),
  `itemweave liberty --kit` for the validation.
* Makefile: `mk/liberty.mk` is picked up by `-include mk/*.mk` (targets `liberty`, `characterize-kit`;
  `CHAR_JOBS`, `CHAR_FLAGS=--no-cache`).
* pyproject.toml: add `itemweave.charlib` to `[tool.setuptools] packages` (the editable install finds it
  already; a regular install would not).
