* Transient options of the functional benches, macro_rw and macro_words (doc/design-notes.md, "CI levers
* measured on the drawn slices")
*
* Their only figure is the count of wrong bits read back (and macro_rw's printed wl_pch_gap_ns), so they take
* reltol 1.5e-3 where every timing bench keeps the shared line's default 1e-3 (benches/options.inc); chgtol
* stays at the shared line's 3e-15, which holds the stack nodes that float. On the first 24 cycles of
* macro_rw at tt, 1.2 V, 100 MHz: 15,550 Newton iterations against 18,029 (0.86 times), the outputs' 50 %
* crossings within 10 ps of the shared line's; whole runs at the three points where a looser line had stopped
* macro_rw before (ff, -40 C, 0.85 V and ss, 85 C, 0.85 V under reltol 2e-3; fs, -40 C, 0.85 V under the
* default chgtol) ran through with 0 wrong bits in 0.85 to 0.89 times run O's iterations (design runs W).
* The stated hold is judged by the window benches (rows setup_hold_*, setup_pins_*, hold_pins_*), which keep
* the shared line; these benches only launch their inputs at it.
* Not kept: reltol 2e-3 stopped two of the twenty macro_rw runs in run L; chgtol 4e-15 (0.93 times the
* iterations, 0 wrong bits at fs, -40 C, 0.85 V and ss, -40 C, 0.75 V) was not tried together with reltol
* 1.5e-3 and is not taken; minbreak 30 ps (0.97 times) moves the outputs' crossings by 24 ps, as the clock
* ramp's end stops being a breakpoint.
.options method=gear klu chgtol=3e-15 reltol=1.5e-3
