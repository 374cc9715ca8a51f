# Dual-edge flip-flops from the reference papers: schematics and benches (Specification S3.1, S3.2)

Cells: `cells/sky130_iw_sc_hd__detsff_{1,2}.sp` (DETSFF: the DETSFF paper, "A low-power double-edge
triggered static flip-flop (DETSFF)", section 2) and `cells/sky130_iw_sc_hd__tdetff_{1,2}.sp` (T-DETFF: the
T-DETFF paper, "Multi-Threshold Based Low Power Dual Edge Triggered Flip-Flop", section 2.3).
Both papers lack their figures. The circuits below are rebuilt from the text, and every
assumption is also listed in the netlist header. Drive 2 differs from drive 1 only in the
output inverter (2.0/1.3 µm, 2 fingers, the same as inv_2).

## Reconstructed topologies

**DETSFF (as published, as far as the text shows):** CLKB = !CLK (XCKP/XCKN).
N1 (gate CLKB) passes D to X1, and N2 (gate CLK) passes D to X2. The inverters P1/N4
(X1 → Y1) and P2/N3 (X2 → Y2) are the inverted master latches M1 and M2. N6 (gate CLK)
passes Y1 to S, and N5 (gate CLKB) passes Y2 to S. In the slave, P4/N8 is the inverter
S → Q, and a feedback inverter P3/N7 drives Q back onto S. That gives 12 devices plus the
clock inverter, 14 in all (`bench/detff/variants/detsff_v0_paper.sp`). The paper says 15.
Its text names N1–N6, N8, P1, P2 and P4; N7 and P3 follow from the numbering. We could
not identify the 15th device. X1 and X2 are dynamic, as in the paper.

**DETSFF in the library (17 T):** the same circuit with three changes. N1, N2, N5 and N6
each get a PMOS partner (XT1P, XT2P, XT5P, XT6P), which makes them transmission gates.
N7 is removed, so the slave keeper is the weak PMOS P3 (0.42 × L 1.0) alone. With these
changes S is always driven rail to rail through one of the two slave gates. P3 only tops
up a high level.

**T_DETFF (18 T, topology as published):** there are two data paths. The upper path has
TG1 (D → X1, open while CLK = 0), the inverter X1 → X1B, the PMOS keeper XK1 (gate X1B,
pulls X1 up) and TG3 (X1B → QB, open while CLK = 1). The lower path mirrors it with the
clock phases swapped (TG2, X2, XK2, TG4). QB goes through the output inverter to Q, and
the clock inverter makes CLKB. The count is 4 TG × 2 + 2 inverters × 2 + 2 keepers + the
output inverter (2) + the clock inverter (2) = 18, which matches the paper. So the
paper's 18 must include the clock inverter. A low on X1 or X2 is held only dynamically,
as the paper says.

## Bench

- Runner: `bench/detff/run.py`. All figures here come from `sh bench/detff/run_all.sh`,
  run from the repository root. Its log is `build/detff/run_all.log`, and each run
  writes `build/detff/<tag>/summary.json`.
- Simulator: ngspice-45, transient, on the schematic netlist. The model line is
  `.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice <tt|ss|ff>`. Each deck has
  a `.spiceinit` (`set ngbehavior=hsa`, `set ng_nomodcheck`) in its own folder under
  `build/detff/<tag>/<cell>_<corner>_<data>/`. Settings: `.option method=gear`,
  `.tran 1p … 0 5p`.
- Corners: tt 25 °C 1.8 V, ss 100 °C 1.6 V, ff −40 °C 1.95 V.
- Clock: **400 MHz (T = 2.5 ns, half period H = 1.25 ns)**, with 25 ps rise and fall.
  CLK starts low, and the first edge is rising.
- Data sets: 00001011, 00011010, 01010011, 01010110 and 01010101, one bit per half
  period. Bit k is set H/2 before edge k and held until H/2 after it, so setup and hold
  are both H/2.
- Load: a 5 fF capacitor on Q. Drive 2 is also run at 20 fF.
- Check: Q is read at edge + 0.45 H (captured) and again at edge + 0.97 H (held; this
  catches transparency to the mid-period D change). A level counts as 1 above 0.8 VDD and
  as 0 below 0.2 VDD. A set passes only if all 8 edges (4 rising, 4 falling) give the
  right bit at both reads.
- CLK-to-Q: from the CLK 50 % crossing to the Q 50 % crossing, on edges where Q toggles.
  The tables give the worst case over the 5 sets, split into rising CLK edge / falling
  CLK edge and Q rise / Q fall.

### Final cells, 400 MHz, 5 fF
Command: `.venv/bin/python bench/detff/run.py --tag final cells/sky130_iw_sc_hd__detsff_1.sp cells/sky130_iw_sc_hd__detsff_2.sp cells/sky130_iw_sc_hd__tdetff_1.sp cells/sky130_iw_sc_hd__tdetff_2.sp`

| cell | corner | 00001011 00011010 01010011 01010110 01010101 | CLK-Q max, rising CLK (ps) | falling CLK (ps) | Q rise (ps) | Q fall (ps) |
|---|---|---|---|---|---|---|
| detsff_1 | tt | PASS PASS PASS PASS PASS | 130 | 166 | 166 | 143 |
| detsff_1 | ss | PASS PASS PASS PASS PASS | 217 | 255 | 255 | 233 |
| detsff_1 | ff | PASS PASS PASS PASS PASS | 99 | 129 | 129 | 99 |
| detsff_2 | tt | PASS PASS PASS PASS PASS | 152 | 169 | 160 | 169 |
| detsff_2 | ss | PASS PASS PASS PASS PASS | 258 | 283 | 254 | 283 |
| detsff_2 | ff | PASS PASS PASS PASS PASS | 99 | 118 | 118 | 113 |
| tdetff_1 | tt | PASS PASS PASS PASS PASS | 123 | 133 | 133 | 133 |
| tdetff_1 | ss | PASS PASS PASS PASS PASS | 208 | 216 | 205 | 216 |
| tdetff_1 | ff | PASS PASS PASS PASS PASS | 82 | 102 | 102 | 92 |
| tdetff_2 | tt | PASS PASS PASS PASS PASS | 145 | 161 | 135 | 161 |
| tdetff_2 | ss | PASS PASS PASS PASS PASS | 262 | 275 | 214 | 275 |
| tdetff_2 | ff | PASS PASS PASS PASS PASS | 94 | 107 | 99 | 107 |

For comparison, the DETSFF paper reports 79 ps in the paper's 180 nm process. In SKY130 the
falling-edge path is the slower one, because it waits for the clock inverter, and the hvt
pull-ups are weak.

### Drive 2, 400 MHz, 20 fF
Command: `.venv/bin/python bench/detff/run.py --tag final_20f --load 20f cells/sky130_iw_sc_hd__detsff_2.sp cells/sky130_iw_sc_hd__tdetff_2.sp`

| cell | corner | 5 sets | rising CLK | falling CLK | Q rise | Q fall |
|---|---|---|---|---|---|---|
| detsff_2 | tt | 5 × PASS | 199 | 222 | 222 | 215 |
| detsff_2 | ss | 5 × PASS | 328 | 352 | 341 | 352 |
| detsff_2 | ff | 5 × PASS | 143 | 172 | 172 | 147 |
| tdetff_2 | tt | 5 × PASS | 194 | 209 | 196 | 209 |
| tdetff_2 | ss | 5 × PASS | 342 | 351 | 301 | 351 |
| tdetff_2 | ff | 5 × PASS | 130 | 153 | 153 | 143 |

With P3 at L = 0.5, detsff_2 at 20 fF failed at ss: the S fall was too slow, and Q missed
the edge + 0.45 H read on Q rising edges, with CLK-to-Q of about 400 ps. At L = 1.0 it
passes. That is why both DETSFF cells use P3 at 0.42 × 1.0.

### Other clock rates (drive 1, 5 fF)
- 25 MHz (T = 40 ns, H = 20 ns), as a retention check for the dynamic nodes X1/X2:
  `.venv/bin/python bench/detff/run.py --tag slow --period 40n cells/sky130_iw_sc_hd__detsff_1.sp cells/sky130_iw_sc_hd__tdetff_1.sp`
  Both cells pass all 5 sets at all 3 corners, with the same CLK-to-Q as at 400 MHz. The
  dynamic nodes hold for 20 ns even at ss 100 °C. This was not checked at longer holds or
  at other leakier corners, such as ff hot.
- 1 GHz (T = 1 ns, H = 500 ps):
  `.venv/bin/python bench/detff/run.py --tag fast --period 1n cells/sky130_iw_sc_hd__detsff_1.sp cells/sky130_iw_sc_hd__tdetff_1.sp`
  Both cells pass at tt and ff. At ss both fail every set, because CLK-to-Q (200–255 ps)
  plus the 250 ps setup no longer fits the edge + 0.45 H = 225 ps read. So 400 MHz is the
  stated operating point.

## Why the published DETSFF fails in SKY130, and the fix

All of these runs use 400 MHz and 5 fF:
`.venv/bin/python bench/detff/run.py --tag variants --probes x1,x2,y1,y2,s bench/detff/variants/detsff_v0_paper.sp bench/detff/variants/detsff_v1_mtg.sp bench/detff/variants/detsff_v2_mtg_noN7.sp bench/detff/variants/detsff_v3_mtg_stg.sp bench/detff/variants/detsff_v3b_mtg_stg_n7l2.sp bench/detff/variants/detsff_v5_nofb.sp`.
Node voltages come from `.venv/bin/python bench/detff/levels.py build/detff/variants/<variant>_<corner>_01010101`
and are read at edge + 0.45 H. The variant files in `bench/detff/variants/` are bench-only
and not library cells. They use P3 at L = 0.5.

| variant | T | tt | ss | ff | what the node voltages show |
|---|---|---|---|---|---|
| v0_paper: NMOS passes N1 N2 N5 N6, feedback P3/N7 | 14 | FAIL 5/5 | FAIL 5/5 | FAIL 5/5 | X1/X2 charge through the NMOS pass only to VDD − Vtn(body): 1.04/0.91 V at tt 1.8 V and 0.79/0.74 V at ss 1.6 V. At ss the master output Y1 then only reaches 0.61 V. When S is written high through N6 against N7, S stops at 0.47 V (tt), so Q never falls. |
| v1_mtg: v0 + master transmission gates | 16 | FAIL | FAIL | FAIL | X1/X2 now reach full rail (1.80 V). Writing S high through NMOS N6 against N7 still stops at 0.47 V (tt), and Y1 is pulled down to 1.27 V. |
| v2_mtg_noN7: v1 without N7 (PMOS restorer P3 only) | 15 | PASS | FAIL 5/5 | PASS | Writing S low is now easy. A high written through NMOS N6 reaches only 0.78 V at ss 1.6 V, too close to the trip point of the output inverter, so Q needs more than 0.45 H to fall. tt CLK-to-Q is 318 ps. |
| v3_mtg_stg: v1 + slave transmission gates, P3/N7 kept | 18 | FAIL | FAIL | FAIL | The write is ratioed: the hvt P1 in series with the slave gate must beat N7 (0.42 × 0.5), which holds S low. S stops at 0.50 V and Y1 at 1.24 V (tt). |
| v3b: v3 with P3/N7 at L = 2.0 | 18 | PASS (445 ps) | FAIL | PASS (300 ps) | Only a very weak feedback works, and it is slow. |
| **library cell: master + slave transmission gates, N7 removed** | **17** | **PASS** | **PASS** | **PASS** | See the tables above. |
| v5_nofb: library cell without P3 | 16 | PASS | PASS | PASS | Also works, but the slave is then no longer static. Q is held only through the dynamic masters. Rejected to keep the paper's static slave. |

Per-set results for the variants are in `build/detff/variants/summary.json`. The smallest
change that passes every corner and keeps a static slave is therefore C1 + C2 + C3 in the
netlist header: 2 × 2 PMOS partners (+4) and no N7 (−1). That gives 17 devices against our
14-device as-published reconstruction, or against the paper's 15.

Side effects that were seen but not fixed: clock feed-through drives the dynamic nodes
X1/X2 outside the rails whenever their gate is off. Over the whole 01010101 run at
400 MHz the extremes are:

| cell | tt | ff |
|---|---|---|
| detsff_1 | −0.19 / 2.08 V | −0.21 / 2.23 V |
| tdetff_1 | −0.22 / 1.94 V | −0.23 / 2.08 V |

These values come from awk over `build/detff/final/<cell>_<corner>_01010101/out.txt`
(columns 8 and 10). In the worst case that is up to 0.28 V above VDD. The logic is not
affected, but the overshoot is worth knowing about for reliability and leakage.

## T_DETFF: works as published

`tdetff_1` and `tdetff_2` pass every set at every corner without changes. The keeper
ratio is not critical here, because the input gate is a full transmission gate. A
minimum-length keeper (0.42 × 0.15, `bench/detff/variants/tdetff_v1_keeperL015.sp`) also
passes all 15 runs:
`.venv/bin/python bench/detff/run.py --tag keeper bench/detff/variants/tdetff_v1_keeperL015.sp`,
with 134 / 216 / 102 ps worst case at tt / ss / ff. The cells use L = 0.5 anyway, for
margin and lower leakage.

## Transistor counts

| cell | paper | this library | clock inverter |
|---|---|---|---|
| detsff_1 / _2 | 15 | 17 | included (2). The as-published reconstruction is 14 including it. |
| tdetff_1 / _2 | 18 | 18 | included (2). The paper's 18 only adds up with it. |

## Layout: build and signoff

Commands: `.venv/bin/itemweave build cells/sky130_iw_sc_hd__<cell>.sp`, then
`.venv/bin/itemweave signoff cells/sky130_iw_sc_hd__<cell>.sp`. The signoff logs are in
`build/detff/signoff_<cell>.log`, and the tool's output is under `build/signoff/<cell>/`.

| cell | build | LVS (netgen) | DRC |
|---|---|---|---|
| detsff_1 | ok, 11.04 × 2.72 µm, 10 columns, 5.5 s | Circuits match uniquely | **FAIL** in the array context: Magic met1.2 ×30, LU.2 ×8, LU.3 ×8; KLayout m1.2 ×1. The sandwich context is clean. |
| detsff_2 | ok, 11.04 × 2.72 µm, 11 columns, 7.2 s | Circuits match uniquely | **FAIL** in the array context: Magic LU.2 ×8, LU.3 ×8. The sandwich context is clean. |
| tdetff_1 | ok, 11.50 × 2.72 µm, 11 columns, **413 s** (the benches were running on the same machine) | Circuits match uniquely | ok |
| tdetff_2 | ok, 12.42 × 2.72 µm, 12 columns, 7.3 s | Circuits match uniquely | **FAIL**: met1.2 spacing in the sandwich context (Magic ×10, KLayout ×2) and in the array context (Magic ×40, KLayout ×2) |

There was no routing error. The met1 spacing failures come from the tool's routing. The
LU.2/LU.3 (tap distance) failures appear only in the abutment-array context of the 11 µm
cells. Both belong to the tool, which was not changed here, and are reported for the
people who own it.
