# bias

All bias lines come from the bench's 20 uA `ibias`, so the block has no start-up circuit of its own. In the `cal` and `eye` benches `ibias` ramps with the supply and every line follows it.

| Line | Made by | Users |
|---|---|---|
| `vbn` | nfet_01v8 8/1 diode at 20 uA (10 uA per 4 um), through 10 k with 0.2 pF | gain stage tail and follower sinks, comparator preamp tail |
| `vbs` | one-tenth copy of the RGC input sink (nfet_01v8 4/1 with ten RSS segments in series) at 22 uA from a PMOS mirror | RGC input sinks, 217 uA each |
| `vbp` | eight DAC unit devices (pfet_01v8 1/4) as a diode at 8 uA | DAC units, 1 uA each |

The 10 k and 0.2 pF on `vbn` keep the reference's noise and the comparator's switching off the tails. `vbs` and `vbp` carry 0.2 pF MIM capacitors for the same reason. By design the block draws about 70 uA. Its noise share at the input is under 1 nA in the breakdown of `make review` (0.8 nA at tt and 0.3 nA at ff_hot, with the extracted core).
