# customasymsram

customasymsram is a 16-word by 16-bit synchronous SRAM macro in IHP SG13G2, built from `sg13_lv`
transistors only, for the always-on data memory of a battery-powered microcontroller. It runs from one
supply of 0.85 to 1.32 V over -40 to 85 C with no trim. Its cell is the half-differential 6T: it writes
differentially through two wordlines and reads single-ended through the read-and-write pass gate alone,
so the read side (wide pull-down, long pass gate) and the write side (minimum pull-down, long pull-up)
are sized apart.

```
            CLK WE A[3:0] D[15:0]
             |   |    |      |
        +----v---v----v------v-----+   PCH_B, WLEN, WEN, OLE
        | ctrl: clock buffer, input |-------------------------------+
        | latches, phase generator, |                               |
        | replica row               |                               |
        +----+---------------+------+                               |
             | AL[3:0]       | DL[15:0]                             |
        +----v--------+   +--v-----------------------------------+  |
        | rowdec:     |   | array                                 |  |
        | 2+2 predec, |==>|  precharge row (BL_rw, BL_w a column) <-+
        | WL_rw and   |   |  16 rows x 16 columns of hdcell       |
        | WL_w a row  |   |                                       |
        +-------------+   +--+-------------------------------+----+
                             | BL_rw, BL_w x16               | BL_rw x16
                          +--v----------+              +-----v---------------+
                          | wdrv x16    |              | sense x16: skewed   |
                          | tri-state   |              | inverter, keeper,   |
                          | drivers     |              | latch, Q buffer     |--> Q[15:0]
                          +-------------+              +---------------------+
```

## Results

The datasheet for users of the macro, its model and its self-test is `doc/datasheet.md`.

Every figure below comes from a run named in its row:

- **Run R**: `.ci/run` in a fresh clone of commit f35a8ce (the functional benches `macro_rw` and
  `macro_words` at reltol 1.5e-3; the unit tests, rule script and leaf sign-offs beside the macro's) with the
  specification's lock beside it, empty HOME, 8 cores of run Q's host, nothing else running, 2026-12-27: 386
  unit tests passed, the rule script passed; `array.toml`, `wdrv.toml` and `sense.toml` SIGNOFF PASS,
  `rowslice.toml` SIGNOFF OPEN (rowslice_rise, `signoff/pending`); `sram16x16.toml` **SIGNOFF PASS**: 52 of
  52 spec items met, goals 23 of 23, planted faults 4 of 4 caught. 90 min 55 s wall, 682.6 CPU minutes
  (run Q 113 min 8 s and 835.3 on the same host). Its table of figures (`values.csv`) equals run Q's in every row
  and digit and gives every run O figure of the results table below: the functional benches' line moved no
  row's figure.
- **Run Q**: `.ci/run` in a fresh clone of commit e6b7e72 (the circuits and decks of run O) with the
  specification's lock beside it, empty HOME, 8 cores of a host slower than run O's, nothing else running,
  2026-12-27: 386 unit tests passed, every configuration's verdict as in run O; 113 min 8 s wall, 835.3
  CPU minutes (the landing of e6b7e72 did not finish inside CI's 7,200 s). Its CPU seconds stand beside run
  R's in the cost table below.
- **Runs W and W2**: design runs of the CI levers on `signoff sim`'s run folders of commit e6b7e72 with the
  options line or the pin sources changed (W), and `signoff sim` of `macro_rw` at eight points with the
  functional benches' line (W2), up to eight runs at a time on the 8 cores, 2026-12-27 (design notes, "CI
  levers measured on the drawn slices").
- **Run O**: `.ci/run` in a fresh clone of commit e778135 (the decks' chgtol 3e-15 instead of 1e-15, the
  output latch's planted fault drawn into the sense stage's layout), empty HOME, 8 cores, nothing else
  running, 2026-12-26. 386 unit tests passed, the rule script passed (array and the three drawn leaves);
  `array.toml`, `wdrv.toml` and `sense.toml` SIGNOFF PASS, `rowslice.toml` SIGNOFF OPEN (rowslice_rise,
  `signoff/pending`); `sram16x16.toml` **SIGNOFF PASS**: 52 of 52 spec items met, goals 23 of 23, planted
  faults 4 of 4 caught. 85 min 20 s wall, 636.5 CPU minutes.
- **Run P**: `flow/bist_flow.sh` on commit a7ad6d3 (the self-test's constraints time A, D and WE against
  the macro's setup of 2.0 ns and hold of 0.05 ns), 2026-12-27: 0 route violations, setup slack 4.526 /
  4.802 ns and hold slack 0.338 / 0.144 ns (slow / fast), 187 s wall.
- **Runs T**: design runs of the charge tolerance on the drawn slices (commit c943da2 with the options line
  changed, up to eight runs at a time on the 8 cores, 2026-12-26): `macro_rw` whole at its five hardest
  points and its first 10 cycles at tt, 1.2 V, 100 MHz, the window bench at its four points and the 30 `fall`
  points (design notes, "The charge tolerance on the drawn slices").
- **Run N**: `.ci/run` in a fresh clone of commit f03165b (the write driver, the sense stage and the row
  slice drawn, each signed off alone and simulated as extracted in every macro row), empty HOME, 8 cores,
  nothing else running, 2026-12-26. 386 unit tests passed, the rule script passed (array and the three
  drawn leaves); `array.toml`, `wdrv.toml` and `sense.toml` SIGNOFF PASS, `rowslice.toml` SIGNOFF OPEN
  (rowslice_rise, `signoff/pending`); `sram16x16.toml` **SIGNOFF FAIL**: 52 of 52 spec items met, goals 23
  of 23, but planted faults 2 of 4 caught: `output_latch_polarity` and `wdrv_enable_phase` patched the
  schematics of `sense` and `wdrv`, which the macro now simulates as extracted, so neither bug was
  simulated. Both now patch the drawings (runs F2 and O). 118 min 18 s wall, 868.1 CPU minutes, with
  the decks' chgtol then 1e-15; the landing of a162436, one commit later, did not finish inside CI's
  7,200 s.
- **Run F2**: `signoff run signoff/sram16x16.toml --only faults` on f03165b with the write driver's
  enable fault redrawn as a patch of `layout/wdrv.tcl` (committed after it), 2026-12-26. The four patched
  copies ran: `wdrv_enable_phase` read idd_100mhz 364.4 uA (limit 200; 158.7 uA unpatched in run N),
  `crossed_data_columns` 2 wrong bits in setup_hold_slow, `march_element_order` 9 failed checks, and
  `output_latch_polarity` gave no value, as in run N. The clean rerun of every row that `--only faults`
  starts beside them (at two jobs) was stopped by hand, so this run printed no verdict; run N holds the
  clean figures.
- **Run M**: `.ci/run` in a fresh clone of commit a62fa4c (the input chains with two-finger NMOS, the hold
  rows, the window bench with a settable high phase), empty HOME, 8 cores, 2026-12-26. Design runs (the fmax
  and phase searches, four at a time, and single benches) shared the cores for its first 100 minutes.
  384 unit tests passed, the rule script passed, `array.toml` SIGNOFF PASS (area 1,910.9 um2);
  `sram16x16.toml` **SIGNOFF FAIL**: 47 of 52 spec items passed, goals 23 of 23, planted faults 4 of 4
  caught; seven of the twenty `macro_rw` runs gave no figure, stopped by the bench's 60-minute time-out on
  the shared cores, and `model_check` at ss stopped on its own standby-current check (the array's current
  still relaxing at 1 us, -2.2 pA; fixed in commit 97b1f20 by a longer quiet tail, run M3). 161 min 42 s
  wall, 871.6 CPU minutes.
- **Runs M2**: `signoff sim` of those seven `macro_rw` points in the same clone (commit a62fa4c), seven at
  once, 2026-12-26.
- **Run M3**: `signoff sim` of `model_check` at ss on commit 97b1f20 (the longer quiet tail), 2026-12-26;
  the same at tt, ff, sf and fs in a fresh clone of commit 7446d2b gave run M's figures to the last digit.
- **Runs H**: design runs of the hold bench, 200 samples at each window point, on the circuits of commit
  638b474, 2026-12-26 (design notes); run M gave the same figures.
- **The landing of commit a5eb116** (the rebuilt fall sequence, the first chains): CI passed in 6,499 s on
  the landing machine (its CPU minutes were not reported).
- **Runs V**: `signoff sim` of each row's bench on commit 825f751 (the rebuilt fall sequence with the first
  input chains), 2026-12-26; their CPU seconds fill the cost table below.
- **Run K**: `.ci/run` on commit 8de3aef (the periphery before the fall-sequence rebuild), 2026-12-25:
  SIGNOFF PASS on both configurations in 135 min 51 s and 917.6 CPU minutes.
- **Crossings**: `make crossings`, 2026-12-25, on commit a81a908, table in `doc/crossings.md` (the periphery
  before the fall-sequence rebuild; not run again).
- **Sweeps**: `make fmax` (68 runs; the highest clock at 0.85 V 105 MHz at ss, -40 C, against 140 MHz
  before the slices were drawn), `make access-sweep` (30 runs) and `make model-runs` (5 runs), 2026-12-26,
  on commit 51553b0 (the slices drawn, the decks' chgtol 3e-15), four runs at a time after run O; `make
  phases`, 2026-12-26, 39 runs on commit 59f041c (the slices drawn, chgtol 1e-15; t_CH,min at 0.85 V 4.8 ns,
  against 3.6 ns before); `make shmoo` and `make butterfly`, 2026-12-25, on commits b3b8730 to a81a908 (the
  periphery before the fall-sequence rebuild; not run again, `signoff/pending`); all recorded in
  `doc/data/` and drawn in the datasheet. `model/params_tt.txt` is the tt run's parameter file of this
  `make model-runs` (the self-test's bench, run on it by hand, reports 0 failed checks).
- **Design runs**: single benches while designing, named in `doc/design-notes.md`.

"Transistors, extracted array" is the whole macro in ngspice, every block as `sg13_lv` PSP devices, with
the array as Magic extracts it from `build/layout/array.gds` (devices and wiring capacitance); `ctrl`,
`rowdec`, `wdrv` and `sense` are still their hand-written netlists (`ctrl` with stated wire loads), and the pins
are driven and loaded by kit standard cells. "Transistors, extracted array and slices" is the same with the
write driver, the sense stage and the row slice also as Magic extracts them from their own drawings (run N
on); `ctrl` and the predecoder are still hand-written netlists, and the wires between the blocks are not
drawn yet. "Schematic" is a hand-written netlist alone.

| row | limit | figure | from | run |
|---|---|---|---|---|
| rw_typical: wrong bits, checkerboard and inverse, tt 1.2 V 27 C 100 MHz | 0 | 0 (met) | transistors, extracted array and slices | R |
| rw_words: 16 distinct words and columns, tt 100 MHz | 0 | 0 (met) | transistors, extracted array and slices | R |
| rw_corners: every corner at its own supply, 100 MHz | 0 | 0 at tt, ss, ff, sf and fs (met) | transistors, extracted array and slices | R |
| rw_085v: 0.85 V 20 MHz, every corner, -40 and 85 C | 0 | 0 at all ten points (met) | transistors, extracted array and slices | R |
| rw_075v (stretch): 0.75 V 10 MHz, every corner at its own temperature | 0 | 0 at tt, ss, ff, sf and fs (met) | transistors, extracted array and slices | R |
| access_ss: read access, ss 1.08 V, -40 and 85 C | 4 ns | 1.770 ns at -40 C, 1.770 ns at 85 C (met; 1.762 / 1.761 ns with chgtol 1e-15, run N; 1.554 / 1.555 ns with the array alone drawn, run M) | transistors, extracted array and slices | O |
| access_ss_3ns (stretch) | 3 ns | 1.770 ns (met) | transistors, extracted array and slices | O |
| read-side SNM, mean - 4 sigma, 0.85 V, worst of ten points | 30 mV | 78.0 mV at ff 85 C (met) | schematic bitcell, 200 samples a point | O |
| write margin, mean - 4 sigma, 0.85 V, worst of ten points | 50 mV | 113.9 mV at sf -40 C (met) | schematic bitcell, 200 samples a point | O |
| array_leakage: per bit, ff 1.32 V 85 C | 2 nA | 1.669 nA (met) | extracted array | O |
| idd_100mhz: tt 1.2 V 27 C, alternating W/R | 200 uA | 158.5 uA (met; 158.7 uA with chgtol 1e-15, run N; 141.5 uA with the array alone drawn, run M) | transistors, extracted array and slices | O |
| setup_hold_slow: inputs valid only over the stated setup and hold, ss 0.85 V -40 C 20 MHz | 0 | 0 (met) | transistors, extracted array and slices | O |
| setup_hold_50mhz: the same at 50 MHz | 0 | 0 (met) | transistors, extracted array and slices | O |
| setup_hold_fast: same, ff 1.32 V 85 C 100 MHz | 0 | 0 (met) | transistors, extracted array and slices | O |
| setup_hold_low: same, sf 0.75 V -40 C 10 MHz | 0 | 0 (met) | transistors, extracted array and slices | O |
| setup_pins_slow / hold_pins_slow: the window the bench gives at the pins | 2.0 / 0.05 ns | 1.910 / 0.027 ns (met) | transistors, extracted array and slices | O |
| setup_pins_fast / hold_pins_fast | 2.0 / 0.05 ns | 1.864 / 0.040 ns (met) | transistors, extracted array and slices | O |
| setup_pins_low / hold_pins_low | 4.6 / 0.05 ns | 4.586 / 0.023 ns (met) | transistors, extracted array and slices | O |
| hold_mean_slow, hold_sigma_slow, goal hold_4sigma_slow_ns: one input path's hold margin, ss 0.85 V -40 C, 200 samples | mean - 4 sigma 0 ns | mean 0.501, sigma 0.062, mean - 4 sigma 0.253 ns (met) | `ctrl`'s latch clocks and one input path (schematic) | O |
| hold_mean_fast, hold_sigma_fast, goal hold_4sigma_fast_ns: the same, ff 1.32 V 85 C | 0 ns | mean 0.117, sigma 0.0036, mean - 4 sigma 0.103 ns (met) | the same | O |
| hold_mean_low, hold_sigma_low, goal hold_4sigma_low_ns: the same, sf 0.75 V -40 C | 0 ns | mean 0.519, sigma 0.081, mean - 4 sigma 0.193 ns (met; -0.089 ns with the first input chains, runs H) | the same | O |
| fall_sequence: CLK's fall to PCH_B low and both latch clocks open, ss 0.85 V -40 C | 2.0 ns | 1.964 ns (met; 1.948 ns with chgtol 1e-15, run N; 1.854 ns with the array alone drawn, run M; 7.8 ns before the rebuild, design runs) | transistors, extracted array and slices | O |
| fall_trip: the trip less the last real wordline below Vtn, every corner, -40 and 85 C, 0.75, 0.85 and 1.32 V | 0 ns | 0.105 ns at ff 85 C 1.32 V, least of 30 points (met; 0.106 ns with chgtol 1e-15, run N) | `ctrl` (schematic) and the extracted row slice with row 0's cells | O |
| keeper: a read of 0s with a 15 us high phase, neighbours storing 1, 1.32 V 85 C | 0 | 0 at ff and fs (met); BL_rw droops 2.6 mV (ff) and 1.5 mV (fs) | transistors, extracted array and slices | O |
| model_access: model read access against a whole-macro transient at the same corner and supply | 15 % | 4.35 % tt, 4.37 % ss, 3.23 % ff, 2.42 % sf, 4.57 % fs (met; 1.4 to 1.8 % with the array alone drawn, runs M and M3) | model, against transistors, extracted array and slices | O |
| model_access_085v: the same at 0.85 V, 20 MHz | 15 % | 3.60 % tt, 3.09 % ss, 3.31 % ff, 1.52 % sf, 5.76 % fs (met; 1.2 to 2.0 %, runs M and M3) | model, against transistors, extracted array and slices | O |
| bist_bench: failed checks of the March C- bench on the model, nine cases with planted memory faults | 0 | 0 (met) | logic | O |
| bist_reset: outputs unknown after reset in Icarus | 0 | 0 (met) | logic | O |
| flow_route: route violations in the stock OpenROAD flow, 100 MHz | 0 | 0 (met) | logic | P |
| flow_setup_slow / flow_setup_fast: setup slack, 5 % derate | 0 ns | 4.526 / 4.802 ns (met) | logic | P |
| flow_hold_slow / flow_hold_fast: hold slack, 5 % derate | 0 ns | 0.338 / 0.144 ns (met) | logic | P |
| planted faults: four, each aimed at the row it must fail | caught | 4 of 4 caught: output_latch_polarity (drawn into `layout/sense.tcl`) 31 wrong bits and crossed_data_columns 2 in setup_hold_slow, wdrv_enable_phase (drawn into `layout/wdrv.tcl`) 364.0 uA in idd_100mhz, march_element_order 9 failed checks | | O |

The far-end write wordline is below 0.3 V before PCH_B falls in every `macro_rw` run of run R: the
least gap is 0.212 ns (ff, 1.32 V, 100 MHz) and 0.531 ns at 0.85 V (ff, 85 C) (`wl_pch_gap_ns`; 0.213 and
0.530 ns in runs O and Q with the shared line's reltol 1e-3; 0.212 and 0.527 ns in run N with chgtol 1e-15; 0.195 and 0.486 ns in runs M and M2 with the array alone drawn; 0.98 and 2.15 ns in run K, before the rebuilt fall
sequence started the precharge sooner after the wordlines, as the race rows require). The margin goals per
point (mean minus four sigma of 200 fixed-seed samples, run O; the same as runs N, M and
K's, the cell being unchanged):

| point | tt -40 | tt 85 | ss -40 | ss 85 | ff -40 | ff 85 | sf -40 | sf 85 | fs -40 | fs 85 |
|---|---|---|---|---|---|---|---|---|---|---|
| read-side SNM, mean - 4 sigma (mV) | 132.8 | 106.7 | 147.9 | 132.1 | 112.0 | 78.0 | 155.9 | 131.3 | 112.1 | 82.9 |
| write margin, mean - 4 sigma (mV) | 153.1 | 221.2 | 118.5 | 181.0 | 190.3 | 256.4 | 113.9 | 176.6 | 194.0 | 263.7 |

Each block's short bench also ran once at the specification's crossings (ss -40 C, ff 85 C, sf -40 C and
fs 85 C at 0.85 V, ff 85 C at 1.32 V, and sf -40 C at 0.75 V), with inputs changing 0.05 ns after each
rising edge: the column (cell, precharge, write driver, sense with a 15 us read against 15 leaking
neighbours), `ctrl` with `rowdec` driving the extracted array, the array's leakage and one nominal bitcell's
margins. All pass; the table is `doc/crossings.md`.

Unmet and unbuilt items, each with its reason, stand in `signoff/pending`, which CI prints. The design
notes (`doc/design-notes.md`) keep each failure met and its fix; `doc/design_review.rst` is the review
table with the state of each finding.

## Layout

![bitcell](doc/img/hdcell.png) ![array](doc/img/array.png)

`layout/hdcell.tcl` paints the cell in Magic under the kit's ordinary logic rules: 3.90 x 1.44 um =
5.62 um2 against the plan's budget of 8 um2. `layout/array.tcl` mirrors and tiles it into the 16 x 16
array with three tap rows and the precharge row (`layout/hdtap.tcl`, `layout/precharge.tcl`): the core is
62.40 x 29.26 um = 1,826 um2 (signoff's `array.area_um2`, the drawn bounding box with the VSS bus on the left, is 1,910.9 um2, runs K and L). The
bitlines run vertically in Metal2, the wordlines horizontally in Metal3, VDD in Metal2 and VSS in Metal3;
the cell file says why. Every n+ point outside a well is within 6.28 um of a substrate tie (runs K and L; LU.b allows
20 um), measured by `layout/check_rules.py` (`make rules`), which also measures the wide-line spacing
rules that the kit's deck misses in two cases (design notes).

![write driver](doc/img/wdrv.png) ![sense](doc/img/sense.png)

![row slice](doc/img/rowslice.png)

The periphery's leaf blocks are drawn the same way, each by a short script through `layout/leaf.tcl`, and
signed off alone by a configuration of its own (DRC, LVS, capacitance extraction, and one row on its own
short bench at the five corners): the write driver (`layout/wdrv.tcl`, 3.90 x 5.25 um, `signoff/wdrv.toml`)
and the sense stage (`layout/sense.tcl`, 3.90 x 10.18 um, `signoff/sense.toml`) stack under each column on
its Metal2 bitline and VDD tracks; the row slice (`layout/rowslice.tcl`, 20.30 um on the 1.44 um row pitch,
`signoff/rowslice.toml`) stands beside each row and delivers both wordlines on the array's Metal3 tracks.
`ctrl` with its replica row, the predecoder and the top cell that abuts the blocks are not drawn yet.

| configuration | row | limit | figure, extracted block, by corner (tt / ss / ff / sf / fs) | run |
|---|---|---|---|---|
| `wdrv.toml` | wdrv_fall: WEN to the low-going bitline at 10 % of VDD, 21 fF each | 1.0 ns | 0.354 / 0.548 / 0.288 / 0.494 / 0.303 ns (met) | O (the same in run N) |
| `sense.toml` | sense_delay: BL_rw at 50 % to Q, and OLE to Q | 0.7 ns | 0.296 / 0.489 / 0.184 / 0.375 / 0.255 ns (met) | O (the same in run N) |
| `rowslice.toml` | rowslice_rise: WLEN to the later wordline at 90 % of VDD | 0.35 ns | 0.374 / 0.565 / 0.275 / 0.438 / 0.347 ns (missed at tt, ss and sf; `signoff/pending`) | O (the same in run N) |

Extracted wiring capacitance a line (the sum of the capacitors that Magic extracts on each line, in run K's
netlist `build/signoff/array/netlists/array.spice`), against the schematic estimates of the first cut:

| line | estimate | extracted |
|---|---|---|
| BL_rw | 7.04 fF | 6.23 to 6.36 fF |
| BL_w | 7.04 fF | 6.65 to 6.66 fF |
| WL_rw | 8.32 fF | 24.50 to 24.52 fF |
| WL_w | 8.32 fF | 23.86 to 24.04 fF |

The wordlines carry three times their estimate (a 62.4 um row at minimum Metal3 pitch beside its pair
and the VSS rail); the replica row in `ctrl` now loads its wordline with 24.5 fF, and the read access at
ss, 1.08 V rose from 1.24 ns (the first cut's schematic array with estimated wires) to 1.354 ns (run K), and
to 1.556 ns with the fall-sequence rebuild (runs V).

### Simulation cost

CPU seconds of ngspice's analysis (its own `rusage`) and, for `macro_rw`, its Newton iterations in
thousands: run R on commit f35a8ce (the functional benches `macro_rw` and `macro_words` at reltol 1.5e-3,
chgtol 3e-15; eight runs at a time on the 8 cores), with run Q's (commit e6b7e72, every deck at the shared
line's reltol 1e-3; the same host) beside them. Run O's host, faster a Newton iteration, took 1,414 s for
the same 48.9k iterations of `macro_rw` at tt, 1.2 V, 100 MHz that took 1,912 s in run Q.

| `macro_rw` point | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| `macro_rw`, own supply, 100 MHz (66 cycles) | 1,592 (42.1k; run Q 1,912, 48.9k) | 1,659 (44.3k; 1,922, 50.9k) | 1,503 (40.3k; 1,778, 46.4k) | 1,619 (42.1k; 1,898, 49.2k) | 1,526 (40.6k; 1,821, 46.8k) |
| `macro_rw`, 0.85 V, 20 MHz, -40 C | 1,715 (45.5k; 1,963, 51.3k) | 1,769 (46.9k; 1,996, 53.0k) | 1,627 (43.1k; 1,747, 48.2k) | 1,586 (44.3k; 1,772, 50.6k) | 1,587 (44.3k; 1,885, 52.3k) |
| `macro_rw`, 0.85 V, 20 MHz, 85 C | 1,591 (42.0k; 1,835, 46.6k) | 1,602 (43.1k; 1,753, 49.6k) | 1,448 (39.4k; 1,671, 45.0k) | 1,492 (40.9k; 1,701, 45.9k) | 1,545 (42.5k; 1,757, 46.7k) |
| `macro_rw`, 0.75 V, 10 MHz | 1,581 (44.6k; 1,896, 49.7k) | 1,406 (47.3k; 1,998, 54.3k) | 1,145 (39.0k; 1,673, 45.5k) | 1,342 (45.4k; 1,821, 51.7k) | 1,328 (43.8k; 1,833, 49.0k) |

| bench | run R | run Q |
|---|---|---|
| `macro_words`, tt 1.2 V, 100 MHz (34 cycles; reltol 1.5e-3 in run R) | 689 (21.7k iterations) | 964 (25.3k) |
| `macro_idd`, tt 1.2 V, 100 MHz (11 cycles) | 241 | 299 |
| `macro_access`, ss 1.08 V, -40 / 85 C (6 cycles) | 139 / 134 | 142 / 137 |
| `macro_window` (7 cycles): ss -40 C 0.85 V 20 MHz / 50 MHz, ff 85 C 1.32 V, sf -40 C 0.75 V | 231 / 230 / 215 / 240 | 291 / 253 / 267 / 283 |
| `macro_keeper`, 1.32 V, 85 C, ff / fs | 90 / 88 | 113 / 113 |
| `model_check`, `fall`, `hold`, `cell_margins` | the same decks in both runs, and the same iterations where they print them | |
| the four planted faults, side by side after the rows | 280 s of wall time | 302 s |
| the unit tests, the rule script and the four leaf configurations | beside the macro's sign-off (about 1 min 45 s of wall time) | about 2 min 20 s before it |

Only `macro_rw` and `macro_words` changed their decks between the two runs; the other benches took the same
iterations, and their seconds differ with the load beside them (about 20 %). The twenty `macro_rw` runs took
511.0 CPU minutes in run R against 610.5 in run Q, 0.85 to 0.91 times the iterations, all with 0 wrong bits.
In run Q they ran in three waves on the 8 cores (8, 8 and 4 runs, the last ending 92.4 minutes into the
macro's `spec`), and the rows scheduled after them (the specification's rows first, then the project's, so
`macro_words` last) ended at 105.3 minutes; in run R the twenty ended 75.3 minutes in and `macro_words`, again last, at 85.9
(`spec` 5,167 s). Newton iterations a cycle of `macro_rw` at tt, 1.2 V, 100 MHz: 1,020 in run K, 943 with the rebuilt
fall sequence (runs V), 980 with the slices extracted (run N), 741 with chgtol 3e-15 (runs O and Q), 638 with
the functional benches' reltol 1.5e-3 (run R). Levers measured on the first cycles of `macro_rw` at tt, 1.2 V,
100 MHz, and the whole runs that decided them, are in the design notes ("CI levers measured on the rebuilt fall
sequence", "The charge tolerance on the drawn slices", "CI levers measured on the drawn slices"). Kept: the
rebuilt fall sequence; chgtol 3e-15 instead of 1e-15 for every deck (0.74 to 0.80 times the iterations at the
twenty `macro_rw` points, run O); reltol 1.5e-3 for the functional benches alone (run R); the planted fault of
crossed data columns on the seven-cycle window bench instead of the 34-cycle `macro_words`; the quick checks
beside the macro's sign-off. Not kept: ngspice's default chgtol, alone, with a shunt capacitor on every node or
with Sparse instead of KLU, stops `macro_rw` at fs, -40 C, 0.85 V or ss, -40 C, 0.75 V; reltol 2e-3 stopped
two of the twenty runs in run L; reltol 4e-3 and trapezoidal integration each stopped a hard case, and chgtol 5e-15
two on the periphery before the fall-sequence rebuild; pin sources without breakpoints stop at tt;
merging the clock's and the inputs' breakpoints (0.97 times) moves the outputs by 24 ps; Gear's maxord 3 or 4
takes the same steps as 2; the kit's model card an instance costs memory, not time, and a profile puts 66 % of
an iteration in the PSP model's evaluation. The whole CI took 90 min 55 s and 682.6 CPU minutes in run R, and
113 min 8 s and 835.3 in run Q, on this host; 85 min 20 s and 636.5 in run O on a faster one. The landings of
commits a5eb116 and 6d43cd1 passed CI in 6,499 s and 6,980 s and that of 6ddaf60 (run O's circuits and decks) in
4,516 s on the landing machine, while those of a162436 (chgtol 1e-15 with the slices drawn) and e6b7e72 (run Q's
commit) did not finish inside 7,200 s. Two cores would need about 340 minutes for run R's 682.6 CPU minutes,
against the 230 that they allow in 120: `ci_time` stands in `signoff/pending`. No row, corner, temperature,
sample or cycle was dropped.

## Use

You need ngspice 45, Magic, KLayout's Python module, Python 3 with numpy and pytest, GNU make and the IHP
SG13G2 kit under `$PDK_ROOT`. The project also needs `signoff`, the sign-off command installed on this
machine: it runs the benches at every corner and holds each figure to the specification. Its last line is
the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in
`signoff/pending`.

| command | what it does |
|---|---|
| `make` | writes and reads the checkerboard and its inverse in all 16 words at the typical corner (1.2 V, 27 C, 100 MHz) and prints `errors` and `wl_pch_gap_ns` |
| `make test` | `signoff run` on the macro's configuration, and beside it the unit tests, the layout rule script on the drawn array and leaf blocks and `signoff run` on the leaf blocks' configurations (side by side; their output is printed after the macro's), then the pending list; CI runs exactly this |
| `make layout` | draws the cells and tiles the array (`build/layout/array.gds`), then each periphery leaf block (`build/layout/{wdrv,sense,rowslice}.gds`) |
| `make rules` | measures LU.b and the wide-line spacing rules on the drawn array and on each drawn leaf block |
| `make layout-png` | redraws `doc/img/hdcell.png`, `array.png`, `wdrv.png`, `sense.png` and `rowslice.png` |
| `make crossings` | each block's short bench at the six crossings, two runs at a time (about 30 minutes; not part of `make test`), writing `doc/crossings.md` |
| `make fall` | the fall bench (`ctrl` and `rowdec` with row 0) at the 30 points of row fall_trip: the fall sequence and the replica's race against the real wordlines (about 10 CPU minutes) |
| `make netlists` | rewrites the typed-out netlists, stimulus and start states from their generators |
| `make model` | `model_check` at the typical corner: the block runs and whole-macro access transients at 1.2 and 0.85 V, the margin sweep and the model in Icarus (about 9 CPU minutes) |
| `make bist` | the March C- self-test's bench on the model and its reset test, in Icarus |
| `make flow` | the self-test through the kit's stock OpenROAD flow, with its slacks at the slow and fast corners (about 3 minutes on two threads; 187 s in run P) |
| `make hold-mismatch` | the bench of rows hold_*: one input path, 200 mismatch samples at each of the three window points (about 4 CPU minutes a point) |
| `make datasheet-runs` | the datasheet's runs: `shmoo` (21 `macro_rw` runs at sf, 0.60 to 1.00 V, -40 to 85 C, about 20 CPU minutes each), `fmax` (the highest clock at 0.85 V at the five corners, -40 and 85 C, by bisection of the window bench on a 5 MHz grid; about 60 runs of 3 to 5 CPU minutes), `phases` (t_CH,min and t_CL,min at ss, -40 C at 0.85, 1.08 and 1.32 V, bisected to 0.1 ns; about 30 runs), `access-sweep` (30 `macro_access` runs), `model-runs` (`model_check` at the five corners) and `butterfly`; results in `doc/data/`, failures too |
| `make plots` | draws `doc/img/{butterfly,shmoo,fmax,access,margins}.png` from those runs |

## Pins and cycle

| pin | direction | function |
|---|---|---|
| CLK | in | clock; the low phase precharges, the high phase reads or writes |
| WE | in | 1 writes D to address A, 0 reads address A to Q |
| A[3:0] | in | word address |
| D[15:0] | in | write data |
| Q[15:0] | out | read data, held until the next read |
| VDD, VSS | supply | 0.85 to 1.32 V |

A, D and WE are captured when CLK rises. While CLK is low the bitlines are precharged and the input
latches are transparent. When CLK rises, PCH_B rises and closes the latches, then WLEN raises the
addressed row's read-write wordline (and, in a write, its write wordline and the write drivers). A read
discharges BL_rw when the cell stores 1, and Q follows through the output latch. When CLK falls, WLEN
drops the wordlines at once. A replica row, whose driver pulls down two-thirds as hard as a real
wordline's on the same load, falls after every real wordline, and an ordinary inverter detects it: then
WEN and OLE fall and the input latches reopen, and PCH_B falls once WEN and OLE are down, which starts
the precharge. So no input change reaches the array while a wordline is up (row fall_trip).

A, D and WE reach their latches through two stacked inverters whose devices are fingers of the latch-clock
stages' own, so that both data edges reach the latches 1.45 to 1.64 times as late as the latches close, at
the four corners checked from 0.75 to 1.32 V (design notes). An input may therefore change 0.05 ns after CLK rises, less than a kit
flip-flop's fastest clock-to-output, and must be stable 2.0 ns before it (4.6 ns at the 0.75 V stretch
supply), so that the row is decoded before WLEN rises. `macro_window` holds the inputs valid only over that
window, with their complement outside it, at ss, -40 C, 0.85 V, at ff, 85 C, 1.32 V and at sf, -40 C, 0.75 V,
and reads back both the word addressed and the word a late latch would have written (rows setup_hold_slow,
setup_hold_fast and setup_hold_low). All other macro benches change A, D and WE 0.05 ns after each rising
edge, and every input pin has the clock pin's driver and 10 fF of wire (the CLK pin drives 11.6 um of gate in
`ctrl` and its 2 fF wire estimate), so the bench's times are the pins' to within about 0.1 ns (the window
bench measures them).

| timing (from CLK at the pin, 50 %) | ss -40 C 0.85 V | ss 1.08 V | ff 85 C 1.32 V | 0.75 V (stretch) |
|---|---|---|---|---|
| setup of A, D, WE before CLK rises (stated) | 2.0 ns | 2.0 ns | 2.0 ns | 4.6 ns |
| hold of A, D, WE after CLK rises (stated) | 0.05 ns | 0.05 ns | 0.05 ns | 0.05 ns |
| CLK to WLEN (`ctrl` with `rowdec`, crossings, before the fall-sequence rebuild) | 0.70 ns | | 0.14 ns | 0.83 ns (sf, -40 C) |
| fall sequence, CLK's fall to PCH_B low and the latches open (window bench, run O) | 1.96 ns | | 0.37 ns | 2.45 ns (sf, -40 C) |
| read access, last Q crossing (run O) | | 1.77 ns (-40 and 85 C) | | |

## Files

| folder | contents |
|---|---|
| `cells/` | one subcircuit a file: `hdcell`, `precharge`, `wdrv`, `sense` (hand-written); `rowslice`, `predec`, `rowdec` (wiring only) and `ctrl` (typed out by `cells/gen_rowdec.py` and `cells/gen_ctrl.py`, whose sizes and comments are hand-written); `array` and `sram16x16` (typed out by `cells/gen_netlists.py`) |
| `layout/` | Magic scripts of the bitcell, tap and precharge cells and the tiling script; the periphery leaf blocks (`wdrv.tcl`, `sense.tcl`, `rowslice.tcl`) and their driver `leaf.tcl`; the rule script `check_rules.py`; `pictures.py` for the PNGs |
| `benches/` | ngspice decks, one a bench; `macro_pins.inc` holds the drivers and loads they share; `*.pwl`, `*.expect` and `*.ic` are written by `benches/gen_stimulus.py`; `options.inc` holds the transient options that the macro timing, block and model decks share, and `options_function.inc` the functional benches' (`macro_rw`, `macro_words`: the same line with reltol 1.5e-3); `blocks/` holds the block benches (column, control, fall sequence, hold, and each drawn leaf's own `*_alone.sp`) and `crossings.py` runs them; `sweeps.py` and `plots.py` make the datasheet's runs and plots |
| `measure/` | stimulus patterns, start states, read-back error count, access time, setup and hold window, keeper droop, control-block check, fall sequence and replica race (`fall.py`, with the pass gates' Vtn from `vtn.py`), bitcell margins |
| `tests/` | pytest of `measure/`, the layout rule script, the crossings table and the generated files; `faults/` holds the planted faults |
| `signoff/` | the configurations (`sram16x16.toml`, `array.toml`, and `wdrv.toml`, `sense.toml` and `rowslice.toml` with limits files of their own, not yet locked), the locked limits and `pending` |
| `model/` | the real-number model `sram16x16_model.sv`, its check `model_check.py` with the decks it fills in (`decks/`), its Icarus bench, and `params_tt.txt` (written by `model_check` at tt) |
| `rtl/` | the March C- self-test, `bist_marchcm.sv` |
| `tb/` | the self-test's bench on the model with planted memory faults (`bist_sim.py`) and its reset test (`bist_reset.py`) |
| `flow/` | the self-test's run through the kit's stock OpenROAD flow (`bist_flow.sh`, its settings, SDC and report reader) |
| `doc/` | the datasheet, design notes, the design review table, the crossings table, the datasheet's recorded sweeps (`data/`) and the plots (`img/`) |
