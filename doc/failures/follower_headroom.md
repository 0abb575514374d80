# Follower outputs too low at ss_cold

The first cut of the gain stage (standard 0.15 um low-threshold pair and followers, 0.17 V load drop, `vbn` at 10 uA per 2 um) put `outp` at 0.73 V at ss_cold in a scratch operating-point run, which left the next stage's tail at 0.05 V, out of saturation. This is the design review's R2 case.

Cause: at ss, -40 C the low-threshold devices need about 0.67 V each for the follower and the next pair, and the tail's saturation voltage at 10 uA per 2 um was 0.15 V.

Fix: a 0.1 V load drop (RL 400 ohm), pair and followers at 0.25 um (lower threshold at ss_cold than 0.15 um) with the followers at a low current density, and `vbn` at 10 uA per 4 um, which brings the tail's saturation voltage to 0.11 V. The `ac` bench now shows 0.880 V and a 0.159 V tail at ss_cold.
