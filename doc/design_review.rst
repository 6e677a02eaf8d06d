Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the requirements and the
plan, and read a second time against the specification. Its second revision (the periphery after the
specification stands) was reviewed the same way against the built netlists; its findings are the four rows
before the last four. The third revision (minimum clock phases, hold under mismatch, the bank) had no
independent reviewer: its four findings, the last four rows, come from a reading of the landed netlists and
from transient runs of the landed macro. Each row is a case that failed on the plan as
written, with the fix, the test or run that covers it, and its state today. Rows and benches are those
of ``signoff/sram16x16.toml`` and ``signoff/array.toml``; open items also stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 24 7 24 25 20

   * - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - Back-to-back writes of inverse words: next-cycle data reaches the write drivers while the row just
       written still has WL_w high, and its write side takes it
     - high
     - Input latches open only in the precharge phase; WEN and OLE are gated by the latched WE
     - ``macro_rw`` with inputs launched at the stated hold (0.05 ns) after each rising edge, every corner
       (rows rw_corners, rw_085v, rw_075v)
     - see the README's results table for the corners run
   * - A write of 0 with precharge starting while the far-end WL_w is still high rewrites SB
     - high
     - Clock-fall order timed from a replica row: wordlines down, then WEN and OLE, then PCH_B. The
       replica carries the extracted WL_rw wiring (24.5 fF)
     - ``macro_rw``: ``wl_pch_gap_ns`` in every run
     - closed where the gap is positive in every run (README)
   * - The model compared with its own block runs passes a model that is 2x off
     - high
     - The model's check runs its own whole-macro access transient at its corner
     - row ``model_access``
     - met in CI's run F at all five corners (error 2.1 to 3.0 %, see README); the planted fault
       ``wdrv_enable_phase`` moves the energy a cycle and is caught by ``idd_100mhz``
   * - Writing S from 1 to 0 at sf, -40 C, 0.85 V rests on PG_rw alone against PU_rw
     - high
     - PU_rw long and weak; PG_rw long but with W/L near 1.6; a DC sweep of this case first
     - ``cell_margins`` wm rows and goals at all ten points
     - closed (README)
   * - About 26 long macro transients do not fit the CI time
     - medium
     - Short decks for access and current; solver, step limit and faults chosen from measured runs
     - CI time printed by ``.ci/run``; the README's table of CPU minutes
     - see ``ci_time`` in ``signoff/pending``
   * - The supply-current budget left out the periphery
     - low
     - Budget of about 1 pJ a cycle with a switched-capacitance estimate
     - ``macro_idd`` (row ``idd_100mhz``)
     - closed
   * - A write-margin sample that never flips by VDD has no figure, and an unforced start state flips at
       once
     - medium
     - Wordlines swept to 2 VDD; start state forced and checked; the script fails otherwise
     - ``test_flip_above_supply_is_negative``, ``test_wrong_start_state_fails`` and
       ``test_no_flip_by_twice_supply_fails`` in ``tests/test_margins.py``
     - closed
   * - A closed read-side lobe gives no SNM, a zero, or the other lobe
     - medium
     - Read-side separation in the 45-degree rotated frame, signed
     - tests of an open lobe, a closed lobe, a mirrored butterfly and a garbled file in
       ``tests/test_margins.py``
     - closed
   * - A checkerboard passes with a decoder that ignores A[3:1], or with two data columns of equal parity
       swapped
     - medium
     - A pass of 16 distinct words with 16 distinct columns, read back in reverse address order
     - ``macro_words`` (row ``rw_words``); planted fault ``crossed_data_columns``
     - closed
   * - An address changing just before the clock edge is decoded after WLEN rises, and a self-test
       flip-flop's output can change before the latches close
     - medium
     - Setup and hold stated for A, D and WE (since the periphery rebuild 2.0 ns and 0.05 ns, before it
       0.30 and 0.50 ns); WLEN waits for PCH_B; the long benches launch their inputs at the stated hold
     - ``macro_window`` at ss, -40 C, 0.85 V, ff, 85 C, 1.32 V and sf, -40 C, 0.75 V: inputs valid only
       over the stated window, complement outside it (rows setup_hold_slow, setup_hold_fast,
       setup_hold_low and the six pin rows)
     - see the README's results table
   * - A read of 0 under a slow clock lets 15 leaking cells droop BL_rw to the sense trip point
     - medium
     - Weak long-L PMOS keeper on BL_rw, gated by the skewed inverter
     - ``macro_keeper``: a read of 0s with a 15 us high phase, every other cell of each column storing 1,
       at ff and fs, 1.32 V, 85 C (row keeper)
     - see the README's results table
   * - A committed margin fit goes stale when the cell changes, and the model keeps the old failing supply
     - medium
     - The model fits its margins from a short fixed-seed run at its own corner
     - row ``model_access`` and the model's own check
     - done: ``model_check`` sweeps 30 fixed-seed cells at seven supplies at its corner and fits the
       lines it writes into the model's parameters (``make model-runs``, doc/img/margins.png)
   * - Default charge tolerance: an input latch that flips inside one accepted step kicks its clocked
       keeper's floating stack node 0.2 V above VDD, and no later step converges
     - medium
     - Every periphery latch rebuilt as a transmission gate in and a loop of two always-driven inverters
       closed through a second transmission gate (21 in ``ctrl``, 16 in ``sense``); the replica detector
       without its feedback loop. The decks take chgtol 3e-15 (1e-15 until run N), because tri-state and
       NAND stack nodes still float and the default still stops ``macro_rw`` at fs, -40 C, 0.85 V (design
       notes)
     - every macro row at every corner in CI's run K (README); ``macro_window`` at ss and sf, -40 C
     - latches and detector rebuilt; the default tolerance not reached, ``ci_time`` in
       ``signoff/pending``
   * - Closing the input latches from the pin clock needs 4 to 10 times the hold target at low supply
     - high
     - A, D and WE reach their latches through two stacked inverters whose devices are fingers of the
       latch-clock stages' devices, so both data edges lag the close by a third to a half at every
       corner; the setup is stated anew (2.0 ns)
     - ``macro_window`` at three points with a 0.05 ns hold (rows setup_hold_slow, setup_hold_fast,
       setup_hold_low and the pin rows); ``benches/blocks/control.sp`` at sf, -40 C, 0.75 V with a 50 ps
       hold (``make crossings``); every macro bench launches its inputs 0.05 ns after the edge
     - see the README's results table
   * - Deep sleep has no source line to raise: the array's VSS is the cell sources, every NMOS body and
       the tap straps at once
     - medium
     - A source line of the cell's pull-down sources with bodies and taps on VSS, or a PMOS header on an
       array supply of its own
     - LVS of the drawn array with the source rail and the tap straps on separate nets
     - not built yet (a rule for the sleep mode)
   * - A replica row drawn as a seventeenth array row joins the column bitlines and is written through
       PG_rw, so every later read of a column discharges BLRW twice
     - high
     - The replica row at the array's far edge with its bitlines cut from the columns, BLRW strapped to
       VSS and BLW to VDD, as in ``ctrl``'s netlist
     - LVS of the drawn macro against ``ctrl``'s replica; ``macro_rw`` on the drawn macro
     - not built yet: the column and row slices are drawn, ``ctrl`` and its replica row are not
   * - The fall sequence is 3.9 ns at tt, -40 C, 0.85 V and 7.8 ns at ss, -40 C, 0.85 V, because the
       replica detector trips below Vtn through a 0.15/1.00 um PMOS pull-up: at 100 MHz and 0.85 V no
       wordline rises, and the stated setup holds only while the low phase covers the sequence
     - high
     - A replica whose pull-down is two-thirds of a real wordline driver's, on the same load, detected by
       an ordinary inverter; the latch clocks opened by the detector beside WEN and OLE; the fall's devices
       widened, the latch close kept within 3 % (design notes)
     - row fall_sequence (``macro_window``, ss, -40 C, 0.85 V, at most 2.0 ns), row fall_trip (the race
       against the real wordlines, ``benches/blocks/fall.sp``, 30 points), row setup_hold_50mhz
     - fixed: 1.852 ns at ss, -40 C, 0.85 V in the whole macro, the race at least 0.104 ns over 30
       points, the 50 MHz window 0 wrong bits (runs V, README); the whole CI has not run on this commit
   * - CI does not fit a two-core machine: about 470 CPU minutes then, 918 in run K on a slower host
     - high
     - Cheaper transients: the crisper fall sequence, one shared options line (``benches/options.inc``)
       and the functional benches' own (``benches/options_function.inc``, reltol 1.5e-3), the planted
       fault of crossed data columns aimed at the seven-cycle window bench, the quick checks beside the
       macro's sign-off
     - ``.ci/run``'s printed CPU minutes; the cost table in the README
     - open: reltol 2e-3 stopped two ``macro_rw`` runs in run L, so the timing benches keep reltol 1e-3;
       the rebuilt fall sequence saved 8 %, chgtol 3e-15 a further quarter and the functional benches'
       reltol 1.5e-3 a further 9 to 15 % of ``macro_rw``'s iterations: 682.6 CPU minutes and 90 min 55 s
       on 8 cores in run R, against 835.3 and 113 min 8 s in run Q on the same host (README), about 340
       minutes on two; ``ci_time`` in ``signoff/pending``
   * - A hold of 0.05 ns has no mismatch evidence: the latch clock is shared by 21 latches, each input's
       delay chain is its own
     - high
     - A bench of one input path (pin driver, delay chain, latch) with the shared latch-clock stages and
       the other 20 latches as their load, typed from ``ctrl``'s device tables; the chains' NMOS in two
       fingers and their wire doubled, after the first chains missed at sf, -40 C, 0.75 V (design notes)
     - rows hold_mean_* and hold_sigma_* with goals hold_4sigma_*_ns (``benches/blocks/hold.sp``,
       ``measure/hold_mismatch.py``, 200 samples at each of the three window points, about 4 CPU minutes a
       point; ``make hold-mismatch``)
     - fixed: mean minus four sigma 0.254 ns (ss, -40 C, 0.85 V), 0.103 ns (ff, 85 C, 1.32 V) and 0.193 ns
       (sf, -40 C, 0.75 V; -0.089 ns with the first chains) in runs H (design runs; the whole CI's figures
       in the README)
   * - The bank's CI budget contradicted the two-core figure
     - medium
     - The whole CI, the bank's rows with it, within 230 CPU minutes; the bank's all-words run a make target
     - ``.ci/run``'s printed CPU minutes
     - not built yet (the bank is not built)
