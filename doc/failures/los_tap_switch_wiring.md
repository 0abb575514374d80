# LOS reference pair gates left floating

In the first simulation of the loss-of-signal detector the reference pair's gates sat at 0.19 V while the divider's `mid` was at 0.94 V, and the switching point did not follow the trim code.

Cause: the terminals of the eight tap switches were written in the order drain, source, gate, where the kit's devices take drain, gate, source. The divider taps went to the switches' gates, and nothing connected the reference pair's gates.

Fix: the tap switches were rewritten as drain, gate, source, body. The bench's code sweep, which requires exactly one switching point per code on a rising reference, would have caught it again.
