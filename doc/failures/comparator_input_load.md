# Larger comparator pair loaded the front end's outputs

The preamplifier pair of 160 um2 a side, wired straight to `inp` and `inn`, measured about 230 to 300 fF per side at its pins with `en` low in the comparator testbench at the five corners, against 68 to 84 fF for the first cut's 40 um2 pair. With `en` low the pair's tail is off, but its gate still couples to the substrate through the depletion layer under 160 um2.

The comparator hangs on the gain stage's follower outputs during reception too. With that comparator in place the `ac` bench's bandwidth fell from 444.5 to 379.1 MHz at ss_hot and from 547.2 to 487.1 MHz at tt (`signoff sim signoff/runeye.toml ac --corner ss_hot,tt --schematic`, schematic core).

Fix: a transmission gate in each input, closed while `en` is high, so that reception sees only the gates' diffusions (see the comparator note and the design failure note "Comparator input switches too resistive").
