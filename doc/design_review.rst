Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the requirements and the
plan, and read a second time against the specification. Each row is a case that failed on the plan as
written. ``docs/review.md`` tracks which test or run shows each one closed.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - Back-to-back writes of inverse words: next-cycle data reaches the write drivers while the row just
       written still has WL_w high, and its write side takes it
     - high
     - Input latches open only in the precharge phase; WEN and OLE are gated by the latched WE
     - ``macro_rw`` with inputs launched after the rising-edge hold, every corner
   * - A write of 0 with precharge starting while the far-end WL_w is still high rewrites SB
     - high
     - Clock-fall order timed from a replica row: wordlines down, then WEN and OLE, then PCH_B
     - ``macro_rw``: ``wl_pch_gap_ns`` in every run
   * - The model compared with its own block runs passes a model that is 2x off
     - high
     - The model's check runs its own whole-macro access transient at its corner
     - row ``model_access`` (model not built yet)
   * - Writing S from 1 to 0 at sf, -40 C, 0.85 V rests on PG_rw alone against PU_rw
     - high
     - PU_rw long and weak; PG_rw long but with W/L near 1.6; a DC sweep of this case first
     - ``cell_margins`` wm rows and goals
   * - About 26 long macro transients do not fit the CI time
     - medium
     - Short decks for access and current; one timed ``macro_rw`` run sets the budget
     - CI time printed by ``.ci/run``; README run table
   * - The supply-current budget left out the periphery
     - low
     - Budget of about 1 pJ a cycle with a switched-capacitance estimate
     - ``macro_idd`` (row ``idd_100mhz``)
   * - A write-margin sample that never flips by VDD has no figure, and an unforced start state flips at
       once
     - medium
     - Wordlines swept to 2 VDD; start state forced and checked; the script fails otherwise
     - unit tests in ``tests/test_margins.py``
   * - A closed read-side lobe gives no SNM, a zero, or the other lobe
     - medium
     - Read-side separation in the 45-degree rotated frame, signed
     - unit tests in ``tests/test_margins.py``
   * - A checkerboard passes with a decoder that ignores A[3:1], or with two data columns of equal parity
       swapped
     - medium
     - A pass of 16 distinct words with 16 distinct columns, read back in reverse address order
     - ``macro_words`` (row ``rw_words``); planted fault ``crossed_data_columns``
   * - An address changing just before the clock edge is decoded after WLEN rises, and a self-test
       flip-flop's output can change before the latches close
     - medium
     - Setup and hold stated for the pins; WLEN waits for PCH_B
     - setup and hold measured on ``ctrl`` with ``rowdec``; a bench at both limits is still pending
   * - A read of 0 under a slow clock lets 15 leaking cells droop BL_rw to the sense trip point
     - medium
     - Weak long-L PMOS keeper on BL_rw, gated by the skewed inverter
     - block bench with a 15 us high phase at ff and fs, 1.32 V, 85 C; a macro row is still pending
   * - A committed margin fit goes stale when the cell changes, and the model keeps the old failing supply
     - medium
     - The model fits its margins from a short fixed-seed run at its own corner
     - model not built yet
