A stopped transient with d_cosim
================================

The calibration bench first calibrated through the logic and then bisected every latch's threshold in the same
transient, stopping after each falling edge to move the inputs. ngspice ended with a segmentation fault before
the first time point whenever a deck that holds d_cosim had a stop condition, and also when its save commands were
given inside a control loop. The analog benches stop and resume without trouble.

The bench now runs the search in one deck to a fixed time, reads the trims from the trim lines, and starts a
second deck without the logic in which sources hold those trims, as the logic holds them through a later EN. The
save commands are written out one latch a line.
