# Leakage study: detsff_1 and tdetff_1 (schematic netlists)

> **Superseded as a source of figures (Specification S11.2).** This study's tables give the current at the hold named in each (100 ns to 100 ms), on the schematics with the combined models only; the 100 ns figures are not steady state (section 2 shows why). The library's published leakage is the steady-state figure with both model files, from `make leakage` (reports/leakage.md) and the datasheet's Sleep section (reports/datasheet_detff.md). The study stays as the record of how the drift was found (its 100 ns bench, `detff.leakage()`, has since been removed).

This is a one-off study and is not generated. It covers the **schematic** netlists `cells/sky130_iw_sc_hd__{detsff_1,tdetff_1}.sp`, which have no ad/as/pd/ps and no wiring. The absolute numbers are therefore lower than the extracted-layout numbers in `reports/datasheet_detff.md`, and they cannot be set against the layout target directly. No tracked file was changed.

All numbers come from ngspice-45 with the kit's combined models, through the FET-only library from `itemweave.verify.detff.fet_only_lib`. Every run used `taskset -c 4`. Leakage is I(VPWR+VPB), read with the stimulus of `detff.leakage()` at `gmin=1e-15` and `abstol=1e-16`; the 100 ns runs were repeated at gmin 1e-16. Scripts and decks are in `/tmp/lk/` (described at the end).

## 1. What carries the leakage (unchanged cells)

**Single devices** (`/tmp/lk/t2/gen.py`, an `op` on lone devices, W in µm; the current is the device's drain leakage):

| device (W/L) | tt 25 °C: Ioff | tt: GIDL (Vgd = 1.8 V) | ff125: Ioff | ff125: GIDL |
|---|---|---|---|---|
| pfet_01v8_hvt 0.42/0.15 | 2.4 fA | **2.25 pA** | 178 pA | 4.8 pA |
| pfet_01v8_hvt 0.42/0.18 | 0.8 fA | 1.80 pA | 32 pA | 3.8 pA |
| pfet_01v8_hvt 0.64/0.15 → 0.18 | 5.9 → 0.6 fA | 1.43 → 1.19 pA | **520 → 26 pA** | 3.8 → 3.1 pA |
| pfet_01v8_hvt 1.0/0.15 → 0.18 | 4.6 → 0.8 fA | 1.50 → 0.33 pA | **903 → 26 pA** | 4.8 → 1.4 pA |
| nfet_01v8 0.42/0.15 → 0.18 → 0.25 → 0.5 | 30 → 2.8 → 214 → 96 fA | 0 | 72 → 12 → 89 → 23 pA | 0 |
| nfet_01v8 1.0/0.15 → 0.18 | 205 → 9 fA | 0 | 198 → 13 pA | 0 |

The models are binned, so leakage does not fall monotonically with L. For the nfet, **L = 0.18 has the lowest Ioff**, and L = 0.25 leaks more than 0.15. The kit has no `nfet_01v8_hvt`: the combined models contain only nfet_01v8, _lvt, _nat, _zvt and _esd (`grep -o "sky130_fd_pr__nfet_01v8\w*" -rh /opt/pdk/sky130A/libs.tech/combined`). lvt was not used.

**Per-device currents in the cell** (`/tmp/lk/devs.py`: `.save` of `@m.xK.<dev>.m<model>[id, igidl, igisl, ibd, ibs]` at the end of the leakage bench). The main contributors:

- **tt:** nearly all the supply current enters as **GIDL of off hvt pfets** (gate at VDD, a drain or source at 0 V). The channel leakage of those pfets is only fA. In detsff_1, state 111 gets 4.5 pA from the slave pass XT5P (both junctions), 2.0 pA from XP1, 1.4 pA from XCKP and 1.4 pA from XP2. In state 000, XT2P, XP2 and XP4 contribute. tdetff_1 behaves the same way: XTGxP, XIxP, XCKP and XOP. Off nfets carry only tens of fA each.
- **ff125:** the main contributor is **subthreshold channel leakage of the L = 0.15 hvt pfets**. The output pfet (XP4 or XOP, W = 1.0) leaks 0.90 nA in every Q = 0 state. XCKP leaks 0.52 nA in every CLK = 1 state. The master pull-ups (XP1/XP2, XI1P/XI2P, W = 0.64) leak 0.52 nA each when their input is high. The largest nfet contribution is the output nfet at 0.10 nA (Q = 1).
- **The 100 ns reading is not a steady state.** At the end of the bench window, the dynamically held master node is still relaxing from clock feedthrough. For example, in detsff_1 at tt, X2 = −0.134 V in states 000 and 010, and X1 = 1.87 V in state 101. The per-device DC currents then fail to sum to I(VDD) by up to 9 pA in the Q = 0 states, because the difference is displacement current.
  - When one device is lengthened at a time (`/tmp/lk/sweep.py`, L = 0.5), this relaxation dominates some states. With XN1 or XN2 lengthened to L = 0.5, the reading goes to **−330 pA**. Several L = 0.18 variants also read negative at ff125 (table 3a).
  - The 100 ns figures of the changed netlists are therefore only indicative, so longer holds were also run (§2).

## 2. Longer static holds: the held low floats up (unchanged cells, tt)

`/tmp/lk/traj.py` uses the same stimulus, the same 10 % averaging window and gmin 1e-15, with `tmax = hold/400`. Max over the 8 states, in pA. `!` means Q was wrong at the end. A parenthesised state name means the figure is from that one state only.

| cell, tt | hold 100 ns | 100 µs | 1 ms | 10 ms | 100 ms |
|---|---|---|---|---|---|
| detsff_1 | 10.2 | 10.2 | 185 | 94 200 | 9.2e6 (Q lost in 001/101) |
| tdetff_1 | 9.02 | 9.02 | 347 | 284 000 | 9.02 (Q lost in 000, 010, 100, 110) |

The problem appears in the four **Q = 0 states**, even when D = Q:

1. The master node that holds a low dynamically (X2 when CLK = 0, X1 when CLK = 1) receives about 2.2 pA of GIDL from the off pfet of its own input transmission gate.
2. That pfet's gate is at VDD and its body is at VPB. The off nfet of the same gate can sink only fA.
3. The node therefore rises: 0.32–0.35 V after 1 ms. The master inverter then conducts, which gives 170–400 pA at 1 ms and 54–284 nA at 10 ms.
4. In tdetff_1, the stored 0 is **lost within 100 ms with D = 0**. In detsff_1, the current reaches µA in Q = 0 states at 100 ms.

At ff125 the nfet pass leakage is larger than the GIDL, so the held low does not float. Over 100 µs the D = Q states stay at 1.2–1.7 nA. The D ≠ Q states lose Q, which is the known retention limit (24 µs in the datasheet).

The datasheet's 100 ns leakage therefore does not describe a clock stopped for more than about 0.3 ms at tt. Other corners, for example ff −40 °C where GIDL is larger relative to subthreshold leakage, were not run.

## 3. Candidate changes

The variants are generated by `/tmp/lk/lk.py:cands()`. Only L changes, except in the K variants:

| variant | change |
|---|---|
| P_L0.18 | every L = 0.15 pfet → L = 0.18 |
| N_L0.18 | every L = 0.15 nfet → L = 0.18 |
| all_L0.18 | both of the above |
| mN_L0.5 | master inverter nfets (XN3/XN4, XI1N/XI2N) → L = 0.5 |
| all_L0.18+mN_L0.5 | all_L0.18 plus mN_L0.5 |
| K | +2 T: nfet keeper on each master node, nfet_01v8 w=0.42 l=1.0, gate = that node's inverter output, to VGND |
| K+all_L0.18 | K plus all_L0.18 |
| K4+all_L0.18 | as K+all_L0.18, keeper l=4.0 |

In K: detsff_1 gets `XK1N X1 Y1 VGND VNB`; tdetff_1 gets `XK1N X1 X1B VGND VNB`, and the same for X2. Keepers with l = 0.5 were too strong (write fails at tt, µA in D = 1 states). K8+all_L0.18 (l = 8) fails at ss. Neither is listed further.

Unchanged devices: detsff_1's restorer XP3 (L = 1.0) and tdetff_1's keepers XK1/XK2 (L = 0.5). W is never changed.

### 3a. Leakage per state, 100 ns bench (gmin 1e-15; 1e-16 differs by ≤ 0.7 %)

The tt rows are in pA; the ff125 rows are in nA. Negative values are relaxation artefacts (see §1).

**detsff_1**

| variant | corner | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 | max |
|---|---|---|---|---|---|---|---|---|---|---|
| base | tt | 4.88 | 8.05 | 3.98 | 8.84 | 6.53 | 8.90 | 6.59 | 10.2 | 10.2 |
| all_L0.18 | tt | 2.69 | 5.91 | 2.78 | 6.84 | 4.28 | 7.46 | 4.95 | 8.60 | 8.60 |
| K+all_L0.18 | tt | 4.08 | 6.15 | 5.23 | 7.18 | 5.27 | 7.45 | 6.42 | 8.60 | 8.60 |
| K4+all_L0.18 | tt | 4.08 | 6.10 | 5.23 | 7.13 | 5.27 | 7.44 | 6.42 | 8.59 | 8.59 |
| base | ff125 | 0.962 | 0.950 | 1.37 | 0.969 | 1.44 | 1.38 | 1.86 | 1.36 | 1.86 |
| all_L0.18 | ff125 | −0.057 | 0.346 | −0.170 | 0.299 | 0.019 | 0.267 | −0.064 | 0.191 | 0.346 |
| K+all_L0.18 | ff125 | 0.070 | 0.341 | 0.131 | 0.284 | 0.088 | 0.257 | 0.149 | 0.182 | 0.341 |
| K4+all_L0.18 | ff125 | 0.070 | 0.338 | 0.131 | 0.281 | 0.088 | 0.255 | 0.149 | 0.179 | 0.338 |

**tdetff_1**

| variant | corner | 000 | 001 | 010 | 011 | 100 | 101 | 110 | 111 | max |
|---|---|---|---|---|---|---|---|---|---|---|
| base | tt | 5.94 | 6.94 | 5.35 | 7.62 | 7.40 | 8.34 | 6.08 | 9.02 | 9.02 |
| all_L0.18 | tt | 3.95 | 5.66 | 3.95 | 6.18 | 5.29 | 6.85 | 5.41 | 7.37 | 7.37 |
| K+all_L0.18 | tt | 5.33 | 5.76 | 5.90 | 6.31 | 6.52 | 6.95 | 7.09 | 7.50 | 7.50 |
| K4+all_L0.18 | tt | 5.33 | 5.70 | 5.88 | 6.24 | 6.52 | 6.89 | 7.07 | 7.43 | 7.43 |
| base | ff125 | 0.962 | 1.28 | 1.35 | 1.23 | 1.43 | 1.73 | 1.83 | 1.69 | 1.83 |
| all_L0.18 | ff125 | −0.056 | 0.188 | −0.180 | 0.117 | 0.007 | 0.205 | −0.095 | 0.134 | 0.205 |
| K+all_L0.18 | ff125 | 0.074 | 0.206 | 0.139 | 0.141 | 0.091 | 0.224 | 0.156 | 0.159 | 0.224 |
| K4+all_L0.18 | ff125 | 0.074 | 0.195 | 0.135 | 0.126 | 0.091 | 0.212 | 0.153 | 0.144 | 0.212 |

Max over states for the other variants at 100 ns (tt pA / ff125 nA):

| variant | detsff_1 | tdetff_1 |
|---|---|---|
| P_L0.18 | 8.66 / 0.61 | 7.40 / 0.49 |
| N_L0.18 | 10.2 / 1.87 | 9.00 / 1.84 |
| mN_L0.5 | 10.0 / 1.88 | 9.02 / 1.85 |
| all_L0.18+mN_L0.5 | 8.40 / 0.26 | 7.37 / 0.22 |
| K | 10.2 / 2.29 | 9.70 / 2.29 |

### 3b. Leakage after longer holds (max over states)

`!` means Q was lost in some state; at ff125 that always happened in D ≠ Q states.

| cell | variant | tt 1 ms pA | tt 10 ms pA | tt 100 ms pA | ff125 2 µs nA | ff125 100 µs nA |
|---|---|---|---|---|---|---|
| detsff_1 | base | 185 | 94 200 | 9.2e6 ! | 8.00 | 70.1 ! |
| detsff_1 | all_L0.18 | 28.3 | 44 700 | 2.2e6 | 0.182 | 8300 ! |
| detsff_1 | K | 9.61 | 203 000 (D≠Q) | 9.04 ! | 8.91 | 2.29 ! |
| detsff_1 | K+all_L0.18 | 8.08 | 2 280 (D≠Q) | 6.42 ! | 0.192 | 17.8 ! |
| detsff_1 | K4+all_L0.18 | 8.21 | 7.70 | 6.42 ! | 0.184 | 7 910 ! |
| tdetff_1 | base | 347 | 284 000 | 9.02 ! (Q = 0 states) | 4.06 | 1.73 ! |
| tdetff_1 | all_L0.18 | 69.3 | 153 000 | 7.37 ! | 0.205 | 0.205 ! |
| tdetff_1 | K | 9.70 | 9.70 | 9.70 | 2.30 | 2.30 |
| tdetff_1 | K+all_L0.18 | 7.50 | 7.50 | 7.50 | 0.224 | 0.224 |
| tdetff_1 | K4+all_L0.18 | 7.43 | 7.43 | 7.43 | 0.212 | 0.212 |

How the K variants behave:

- **tdetff_1 with K:** every master node has a keeper for the high (the existing pfet) and one for the low (the new nfet). The cell is then **fully static**. Its leakage is flat from 100 ns to 100 ms at tt and to 100 µs at ff125, and Q is never lost.
- **detsff_1 with K:** the master has no high keeper. A stored high with D ≠ Q still drifts and is lost; this is the retention case. The Q = 0 states with D = Q now stay at 4–9 pA (tt).
- **At 100 ms** the K/K+all_L0.18 variants read 9.04 / 6.42 pA even though Q was lost in the D ≠ Q states. The cell had settled in the wrong state, so those figures are not the leakage of a cell that holds Q.

### 3c. Cost in CLK-to-Q: `capture_run`, schematic, 5 fF, 800 Mb/s, all 5 data sets

Worst CLK-to-Q in ps (change vs base). P is total power for set 01010101 (cell + pins), in µW. Acceptance: PASS means every set passed.

| cell | variant | tt CLK-Q | ss 100 °C 1.6 V CLK-Q | ff −40 °C CLK-Q | tt P | acceptance tt/ss/ff |
|---|---|---|---|---|---|---|
| detsff_1 | base | 166.4 | 255.3 | 128.7 | 32.2 | PASS/PASS/PASS |
| detsff_1 | P_L0.18 | 189.2 (+14 %) | 296.5 (+16 %) | 129.4 | 33.5 | PASS ×3 |
| detsff_1 | N_L0.18 | 178.4 (+7 %) | 274.8 (+8 %) | 135.9 | 33.4 | PASS ×3 |
| detsff_1 | all_L0.18 | 202.5 (+22 %) | 317.8 (+24 %) | 137.2 | 34.7 | PASS ×3 |
| detsff_1 | mN_L0.5 | 197.9 (+19 %) | 320.8 (+26 %) | 144.6 | 35.2 | PASS ×3 |
| detsff_1 | all_L0.18+mN_L0.5 | 236.3 (+42 %) | 385.0 (+51 %) | 155.4 | 37.4 | PASS ×3 |
| detsff_1 | K | 167.6 (+1 %) | 259.6 (+2 %) | 129.6 | 57.5 | PASS ×3 |
| detsff_1 | K+all_L0.18 | 204.3 (+23 %) | 320.4 | 138.5 | 64.6 | PASS / **FAIL** (every set) / PASS |
| detsff_1 | K4+all_L0.18 | 204.5 (+23 %) | 325.2 (+27 %) | 138.8 | 79.0 | PASS ×3 |
| tdetff_1 | base | 133.1 | 215.8 | 102.0 | 33.0 | PASS ×3 |
| tdetff_1 | P_L0.18 | 152.6 (+15 %) | 247.7 (+15 %) | 104.2 | 34.3 | PASS ×3 |
| tdetff_1 | N_L0.18 | 142.6 (+7 %) | 224.9 (+4 %) | 107.9 | 34.3 | PASS ×3 |
| tdetff_1 | all_L0.18 | 163.3 (+23 %) | 257.5 (+19 %) | 110.6 | 35.6 | PASS ×3 |
| tdetff_1 | mN_L0.5 | 151.8 (+14 %) | 242.7 (+12 %) | 111.6 | 36.8 | PASS ×3 |
| tdetff_1 | all_L0.18+mN_L0.5 | 183.7 (+38 %) | 295.9 (+37 %) | 121.6 | 39.2 | PASS ×3 |
| tdetff_1 | K | 134.1 (+1 %) | 303.7 (+41 %) | 102.9 | 59.7 | PASS ×3 |
| tdetff_1 | K+all_L0.18 | 164.8 (+24 %) | 258.0 | 111.8 | 67.4 | PASS / **FAIL** (every set) / PASS |
| tdetff_1 | K4+all_L0.18 | 164.9 (+24 %) | 293.8 (+36 %) | 111.9 | 80.4 | PASS ×3 |

The keepers raise power by 25–47 µW at tt (+80–150 %). The longer keeper (l = 4) costs more than l = 1. Contention should fall with a weaker keeper, so the extra gate capacitance on the master output is the likely cause; I did not analyse it further.

## 4. Findings and recommendation

1. **Leakage sources.**
   - At **ff125**, leakage is subthreshold current of the L = 0.15 hvt **pfets**, mainly the output pfet (W = 1.0), XCKP and the master pull-ups.
   - At **tt**, it is **GIDL of the off hvt pfets**, mostly the transmission-gate pfets, at about 2.2 pA per 0.42 µm edge. Off nfets contribute tens of fA, so lengthening nfets does not help; **mN_L0.5 and N_L0.18 cut almost nothing**.
2. **L = 0.18 on all short devices (`all_L0.18`) is the cheapest effective change.** Only L changes, not the transistor count or W. Results on the schematic:
   - ff125 worst state at 2 µs: **8.0 → 0.18 nA** (detsff_1) and **4.06 → 0.205 nA** (tdetff_1). At 100 ns: 1.86 → 0.35 and 1.83 → 0.21 nA.
   - tt worst state at 100 ns: only **−16 % / −18 %** (10.2 → 8.6 pA, 9.02 → 7.37 pA), because GIDL barely depends on L at W = 0.42.
   - Cost: CLK-to-Q **+22–23 % at tt and +19–24 % at ss**, all corners still pass, and power +3 %.
   - P_L0.18 alone gives most of the ff125 gain (0.61 / 0.49 nA at 100 ns) for +14–16 % CLK-to-Q.
3. **Halving tt leakage vs dfxtp_1 (kit layout) is out of reach by changing L.** The state-000 limit is 4.6 pA (half of 9.21). With all_L0.18 the **schematic** alone reaches 8.6 / 7.4 pA in the worst state. The extracted layout adds junction leakage on top (datasheet 6.34 pA vs this schematic 4.88 pA for detsff_1 state 000).
   - The floor comes from GIDL, roughly 2 pA per off pfet junction at 0 V. Only fewer or narrower off pfets would move it. W = 0.36 needs the `libs.tech/ngspice` models and was not tried.
4. **More important than the target: the 100 ns figure hides a stopped-clock problem.** With CLK held for more than about 0.3 ms at tt, the dynamically held low master node floats up on pfet GIDL. Leakage in the Q = 0 states then climbs to 170–350 pA (1 ms), 54–284 nA (10 ms), and for detsff_1 µA at 100 ms. tdetff_1 **loses a stored 0 with D = 0** within 100 ms.
   - all_L0.18 only slows this down.
   - An nfet keeper on each master node fixes it (+2 T). For tdetff_1 this makes the cell fully static: 7.4 pA max at tt and 0.21 nA max at ff125 (K4+all_L0.18), up to 100 ms and 100 µs.
   - Cost: CLK-to-Q +24 % at tt and +36 % at ss, with **power ×2.4** at tt (33 → 80 µW), against an energy/bit target that is already missed.
   - K+all_L0.18 (l = 1.0 keepers) fails at ss, and l = 0.5 fails at tt. The keeper sizing window is narrow.

**Recommendation for the next session:**

- Apply **all_L0.18** to both cells as the low-risk change. Then re-run `make datasheet`: the layout CLK-to-Q at tt is 293 / 257 ps against a limit of 1.2 × 319 = 383 ps, but the extracted effect has not been measured.
- Decide separately, as a spec question, whether a stopped clock longer than about 0.3 ms must be supported.
  - If it must, the master nodes need nfet keepers (or a static master latch). Size them for power, not just function; l = 1–4 µm at W = 0.42 costs 25–47 µW.
  - Whatever is decided, the datasheet's leakage method should add a long-hold check (for example 1 ms and 10 ms at tt). The 100 ns window reads a still-relaxing node; with lengthened pass gates it even gives negative currents.

## Scripts (all in /tmp/lk, run from /work/main with `taskset -c 4 .venv/bin/python ...`)

- `base.py detsff_1,tdetff_1 tt,ff125 out.json` runs `detff.leakage()` unchanged on the cell netlists. It also ran on the kit's dfxtp_1 netlist for reference: tt 62–154 pA, ff125 2.0–3.1 nA.
- `devs.py NETLIST CORNER out.json [hold]` is the leakage stimulus plus `.save` of each device's `id`, `ibd`, `ibs`, `igidl` and `igisl`. It prints the node voltages and the per-device supply currents.
- `t2/gen.py SECTION TEMP VDD` then `ngspice -b tb.sp` gives the single-device Ioff and GIDL vs W and L.
- `sweep.py CELL 0.5 out.json` lengthens one device at a time (100 ns bench, tt and ff125).
- `lk.py` writes the variants (`variant()`, `cands()`, keeper lines in `KEEPERS`) and the multi-DUT leakage deck `leak_multi()`, which uses the stimulus and readout of `detff.leakage()`.
- `cand_leak.py CELL CORNER bench|HOLD out.json` runs the 100 ns bench at gmin 1e-15 and 1e-16, or a given hold.
- `traj.py CELL CORNER h1,h2,.. variants` runs the longer holds with `tmax = hold/400`.
- `cap.py CELL CORNER variants out.json` runs `detff.capture_run` on every variant (schematic, `detff.SETS`, 800 Mb/s, 5 fF).
- Logs: `/tmp/lk/leak_all.txt`, `/tmp/lk/k05.txt`; JSON results: `/tmp/lk/*.json`.
