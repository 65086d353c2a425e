=====================================
rigpipe6 power-down leakage by block
=====================================

The leakage bench (``benches/leakage.sp``) wires the blocks as in the converter but feeds
each from its own supply probe, with ``en`` low and ``clk`` toggling through its source.
The figures below come from ``signoff sim signoff/rigpipe6.toml leakage --corner ff_hot``
(ff, 1.98 V, 105 C, schematic), averaged over eight clock periods. ``make leakage`` runs it
again.

.. list-table::
   :header-rows: 1

   * - Block
     - Current (nA)
   * - clkgen, clock input path and enable register running
     - 153.3
   * - 21 comparators
     - 33.2
   * - rsd_logic, 45 sky130_fd_sc_hd cells
     - 21.1
   * - two mdac_bank
     - 4.6
   * - mdac_ota
     - 1.6
   * - references (vrefp and vrefn sources)
     - 1.2
   * - sha_ota
     - 1.0
   * - sha_core
     - 0.7
   * - bias
     - 0.3
   * - ladder
     - 0.1

The sum, about 0.22 uA, agrees with the pdown bench at the same corner (0.218 uA against
the specification's 5 uA). The clock input path stays the largest share, as planned,
because the registered enable needs ``clk`` in power-down.
