# Review table

The design review of the plan found eight faults before any circuit was drawn; a second reading of the
plan and the specification added four cases. This table names, for each, the test or run that shows it
closed, or what is still open. Rows and benches are those of `signoff/sram16x16.toml`.

| # | finding | shown by | state |
|---|---|---|---|
| 1 | Input latches open at the clock fall while wordlines and write drivers are still on | `ctrl` opens its input latches only while PCH_B is low and WEN and OLE are down; `macro_rw` launches A, D and WE `thold` after each rising edge, at every corner (rows rw_corners, rw_085v, rw_075v) | closed at every corner whose run finished; eight corner runs stop early (`signoff/pending`) |
| 2 | Precharge and wordline non-overlap set at ctrl's outputs, not at the far end | replica row in `ctrl` (17th wordline driver with 16 cells and the wire estimate); `macro_rw` prints `wl_pch_gap_ns`, the least time from the last write wordline below 0.3 V to PCH_B falling | closed: the gap is positive in every rw run (README table) |
| 3 | `model_check` compared the model with its own block runs | the model is not built yet | open (`signoff/pending`: model_access) |
| 4 | Write margin at sf, -40 C, 0.85 V with a long PG_rw against a near-minimum PU_rw | first DC sweep of that case before other sizing; PU_rw 0.15/0.40; `cell_margins` wm rows and goals at all ten points | closed: worst mean minus four sigma 114 mV (sf, -40 C) |
| 5 | CI time undercounted | one `macro_rw` run timed at ss, -40 C, 0.85 V before the benches were fixed; short decks for access and idd; KLU solver; the README keeps the measured times | open: run A took about 81 minutes on 8 cores, above the 30-minute aim (`signoff/pending`: ci_time) |
| 6 | Supply-current budget left out most of the periphery | `macro_idd` (row idd_100mhz): 97.3 uA at tt, 1.2 V, 100 MHz against 200 uA | closed |
| 7 | Write margin had no signed value in the tail and no forced start state | `measure/margins.py`: both wordlines swept to 2 VDD, start state forced by `.nodeset` and checked; tests `test_flip_above_supply_is_negative`, `test_wrong_start_state_fails`, `test_no_flip_by_twice_supply_fails` in `tests/test_margins.py` | closed |
| 8 | Read SNM had no value once the read-side lobe closed | `measure/margins.py` in the 45-degree rotated frame; tests of an open lobe, a closed lobe (negative), a mirrored butterfly and a garbled file | closed |
| 9 | Checkerboard rows pass with a decoder that ignores A[3:1] or with swapped data columns | `macro_words`, 16 distinct words with 16 distinct columns read back in descending order (row rw_words); planted fault `crossed_data_columns` | closed |
| 10 | Setup and hold have no limits, and the bench adapts to the macro's hold | setup and hold measured on `ctrl` with `rowdec` and given in the README; the benches launch inputs at the stated hold | open: no bench yet runs with inputs changing at both limits (`signoff/pending`) |
| 11 | A read of 0 floats BL_rw for the whole high phase | weak PMOS keeper on BL_rw in `sense`, gated by the skewed inverter; block bench with a 15 us high phase at ff and fs, 1.32 V, 85 C | the keeper is in; no sign-off row yet runs a long high phase (`signoff/pending`) |
| 12 | The model's minimum supply comes from committed margin fits that can go stale | the model is not built yet; its fit must come from a short fixed-seed margin run at its own corner | open (`signoff/pending`) |
