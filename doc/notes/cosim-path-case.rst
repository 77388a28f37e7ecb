A d_cosim path with capitals
============================

The calibration bench first wrote the logic's program into its decks by absolute path. In a CI clone whose path
held a capital letter (commit e8ee7a9) every sample failed with "Unable to open input file", because ngspice
lower-cased the quoted path of d_cosim's sim_args with the rest of the netlist, while the checkout used for design
had no capitals. The bench now links the program into each run folder as soave_logic.vvp and names it there, as
signoff does for the benches that it runs itself.
