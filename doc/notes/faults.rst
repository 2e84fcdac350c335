================
Planted faults
================

1. Faults
=========

Three faults are planted in copies of the project by signoff's fault check
(``[[fault]]`` in ``signoff/samphire_dq.toml``). Each is a slip that a
designer could make in a circuit or in the logic, kept as a patch under
``tests/faults/`` and never applied to the product. The fourth fault, in the
logic's layout, comes with the OpenROAD flow and is not built yet. The three
faults are listed below.

.. list-table::
   :header-rows: 1

   * - Entry
     - Patch
     - Build
     - Row
   * - ``fault_circuit_model_row``
     - ``tap_dac_code_reversed.patch``
     - ``make build/cells/tap_dac.spice``
     - ``weight_optimum_board`` (model bench)
   * - ``fault_circuit``
     - ``tap_dac_msb_half.patch``
     - ``make build/cells/tap_dac.spice``
     - ``tap_span`` (resolve deck)
   * - ``fault_logic``
     - ``drive_codes_unreset.patch``
     - none (the bench compiles the RTL)
     - ``logic_reset`` (logic bench)

2. What each fault changes
==========================

2.1 Tap DAC code pins reversed
------------------------------

The five code pins of ``tap_dac`` are placed in reverse order, so the cell's
ports run ``code4`` to ``code0``. Every caller connects by position, so its
``code0`` switches the 16-unit section and its ``code4`` the 1-unit section,
and the tap table is bit-reversed (code 1 gives 16 units and code 16 gives 1).
The sign of the tap is kept. A tap pair wired with its gates swapped in
``rx_summer`` was tried first (model bench at ss_cold, tree 1450d8d), and the
characterisation stopped at its loop-delay run, because the trip point with a
previous 1 lay below the one with a previous 0 (99.7 against 150.8 mV at code
16). A bench that stops is no catch. On the
scrambled table the logic's weight search stops three codes after a local
best, while the model's brute force finds the best of all 32 codes, so the
trained weight leaves the optimum.

2.2 Tap DAC bit 4 at half width
-------------------------------

The two mirror sources of bit 4 (``N26`` and ``N29``) are drawn at 24 fins,
the size of bit 3's, and their labels still read 48. Bit 4 then carries 8
units instead of 16, and code 31 gives 23 of its 31 units. The tap span
referred to the pad falls by about a quarter, below 70 mV at ff_cold, where
the clean span is smallest. At the other corners the faulted span is expected
to stay above the limit (about 80, 109 and 74 mV at tt, ss_hot and ss_cold,
the clean figures scaled by 23/31), so the catch rests on ff_cold.

2.3 Drive codes out of the reset
--------------------------------

``pu_code``, ``pd_code`` and ``odt_code`` are left out of the asynchronous
reset of the register block in ``dq_byte_ctrl``, so they stay unknown until
software writes the DRIVE register. The Icarus reset test never writes DRIVE
and counts the 15 bits as unknown outputs.

3. Verification runs
====================

Each fault was run by hand at one corner, in a copy of the tree at commit
1450d8d with the patch applied and its build made, and the clean copy of the
same commit was run at the same corner. The figures are listed below.

.. list-table::
   :header-rows: 1

   * - Fault
     - Bench (view)
     - Corner
     - Figure
     - Faulted
     - Clean
     - Limit
   * - ``fault_circuit_model_row``
     - model bench (model, blocks from the schematic)
     - ff_cold
     - ``weight_error_board_steps``
     - 24
     - 0
     - 1 or less
   * - ``fault_circuit``
     - resolve deck (schematic)
     - ff_cold
     - ``tap_span_mv``
     - 62.37
     - 84.48
     - 70 or more
   * - ``fault_logic``
     - logic bench (RTL, Icarus)
     - none
     - ``reset_unknowns``
     - 15
     - 0
     - 0

The faulted model run also moved ``weight_error_pop_steps`` to 23 and
``weight_gap_steps`` to -3, and kept ``bits_trained`` at 16 and
``closed_bit_flagged`` at 1 (clean 0, 2, 16 and 1). The faulted resolve run
gave a resolve time of 40.66 ps and a loop slack of 9.02 ps (clean 37.69 and
13.76 ps). The clean reset count comes from the reset test alone
(``make logic-reset``), and the faulted one from the whole logic bench.

Only these corners were run. Note that ``weight_optimum_board`` already
misses at tt and ss_cold on the clean tree (``signoff/pending``) and passes
at ss_hot and ff_cold, so the fault is aimed at those two corners. The rows
that pass at every corner on the clean tree (``train_all_bits`` and
``closed_bit_flagged``) did not move. ``tap_span`` passes at every corner on
the clean tree, and ``logic_reset`` is judged at tt alone.

4. Cost in sign-off
===================

Each fault runs its bench at every corner where its row is judged. The
estimates below take the unit costs of the verification runs and of the
clean-clone sign-off run at 20453b9. The model bench read 236 CPU s faulted
and 285 s clean at ff_cold here, against 195 s in that sign-off run, with
another lane run sharing the machine.

.. list-table::
   :header-rows: 1

   * - Fault
     - Corners
     - Bench cost (CPU s)
     - Total (CPU min)
   * - ``fault_circuit_model_row``
     - 4
     - 165 to 285
     - 11 to 19
   * - ``fault_circuit``
     - 4
     - 34 to 53
     - about 3
   * - ``fault_logic``
     - 1 (tt)
     - 137
     - about 2.3
