Code bit 2 at fs_hot
====================

In the crossing run of commit e0ff577 on 2026-12-25 (``make crossings-full``, 8 parallel simulations), the ramp
bench at fs_hot (fs, 1.8 V, 125 C) read CODE[2] low from about -20 to 0 mV. Codes -4 to -1 came out 4 low and the
largest DNL was 1.39 LSB. The same deck and cells, run earlier that day, had read every code with a DNL of -0.125 to
0.273 LSB, and so did four fs_hot ramps of 4c4c27e run side by side (Review of the specification built, case K2).

The ramp was run again on 2026-12-26 as scripts/crossings.py runs a signoff bench at a crossing. Each run took a
copy of its checkout into build/crossings/tree, wrote a configuration there that includes the signoff
configuration and adds the crossings as corners, and ran
``signoff sim build/crossings/soave_crossings.toml ramp --corner fs_hot -j 1`` in that copy. Runs a and b were two
separate worktrees of e0ff577, each built with its own ``make build`` and started within a second of each other.
Run c was commit cfd5e90, which is 4c4c27e with the code path check, so its table also holds T1 to T15. The tt wake
and convert benches ran beside it. Other simulations were running on the machine during all three runs.

.. list-table::
   :header-rows: 1

   * - Run
     - Commit
     - Started (UTC)
     - Time
     - DNL
     - Mean LSB
     - CODE[2] from -20.5 to -0.5 mV
     - ``code_path_faults``
   * - a
     - e0ff577
     - 05:25:47
     - 11.8 min
     - -0.125 to 0.273 LSB
     - 6.254 mV
     - high in 40 of 40 codes
     - not saved at e0ff577
   * - b
     - e0ff577
     - 05:25:47
     - 12.2 min
     - -0.125 to 0.273 LSB
     - 6.254 mV
     - high in 40 of 40 codes
     - not saved at e0ff577
   * - c
     - cfd5e90
     - 05:45:32
     - 10.8 min
     - -0.125 to 0.273 LSB
     - 6.254 mV
     - high in 40 of 40 codes
     - 0 of 270 edges

Every run read all 16 codes after READY, 11 to 16 times each for the inner codes. The tables of runs a and b are
identical byte for byte, and run c read the same code at every one of its 270 falling edges. In run c the
registered code equals the decoded latch outputs at every rising edge after reset. In all three runs signoff
linked the encoder's compiled program from the run's own copy (build/crossings/tree/build/encoder), so a rebuild in
the checkout during a run could not reach it.

The fault did not reproduce, so its cause is not known. The reruns ran the ramp alone and not inside the whole
crossing run, where other benches shared the machine on 8 parallel simulations. They used the ngspice (ngspice-45)
and Icarus Verilog (13.0) installed on the machine on 2026-12-26. The ramp, convert and wake benches now compare
every registered code with the latch outputs (rows code_path, code_path_ramp and code_path_wake), so a repeat
would show whether the latches or the code path read the wrong bit.
