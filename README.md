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

Every figure below comes from the sign-off run named in its row. "Schematic" is the hand-written
netlist with estimated wire loads (the array is not drawn yet); "transistors" is the whole macro in
ngspice, every block as `sg13_lv` devices, driven and loaded by kit standard cells.

RESULTS_TABLE

## Use

You need ngspice 45, Python 3 with numpy and pytest, GNU make and the IHP SG13G2 kit under `$PDK_ROOT`.
The project also needs `signoff`, the sign-off command installed on this machine: it runs the benches at
every corner and holds each figure to the specification. Its last line is the verdict, and only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | writes and reads the checkerboard and its inverse in all 16 words at the typical corner (1.2 V, 27 C, 100 MHz) and prints `errors` and `wl_pch_gap_ns` |
| `make test` | the unit tests, then `signoff run` on each configuration in `signoff/`, then the pending list; CI runs exactly this |
| `make netlists` | rewrites the typed-out netlists, stimulus and start states from their generators |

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
drops the wordlines at once; a replica row follows them down, and only when its far end is below Vtn do
WEN and OLE fall, then PCH_B, which starts the precharge and reopens the input latches. So no input
change reaches the array while a wordline is up.

TIMING_TABLE

## Files

| folder | contents |
|---|---|
| `cells/` | one subcircuit a file: `hdcell`, `precharge`, `rowdec`, `wdrv`, `sense`, `ctrl` (hand-written), `array` and `sram16x16` (typed out by `cells/gen_netlists.py`) |
| `benches/` | ngspice decks, one a bench; `macro_pins.inc` holds the drivers and loads they share; `*.pwl`, `*.expect` and `*.ic` are written by `benches/gen_stimulus.py` |
| `measure/` | stimulus patterns, start states, read-back error count, access time, bitcell margins |
| `tests/` | pytest of `measure/` and of the generated files; `faults/` holds the planted faults |
| `signoff/` | the configuration, the locked limits and `pending` |
| `docs/` | design notes and the review table; `doc/design_review.rst` is the design review |
