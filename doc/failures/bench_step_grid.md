# Step grid from a pulse source did not hold

To spend 250 ps steps only while the light is on, the `eye` and `sens` benches were given a 1 ns step cap and a pulse source whose corners, every 250 ps from 2.3 us, were meant to force a timepoint each. At tt the `eye` figures matched the 250 ps run to four digits, but in the clean-clone CI run the `eye` bench at ff_cold failed its operating-point window after `done` ("fewer than 20 points in the window").

Cause: ngspice set breakpoints for the pulse's first corners only. The run's timepoints show steps growing back to 1 ns about 1 ns after the pulse started, so the grid never existed and the tt match was a coincidence of the data edges.

Fix: the pulse sources are gone. `eye`, which reads the analog waveform between edges, keeps its 250 ps cap. `sens` judges `data` only at its crossings, which ngspice places by its own step control at every data edge, and runs with the 1 ns cap of the `cal` bench.

The 1 ns cap moves the `sens` jitter by at most 0.007 UI: 0.047, 0.060, 0.047, 0.042 and 0.058 UI at tt, ss_cold, ss_hot, ff_cold and ff_hot with 250 ps steps (`make signoff` at 112a782) against 0.045, 0.061, 0.054, 0.043 and 0.062 UI with 1 ns (the clean-clone CI run at ac740bb), far inside the 0.3 UI row. Errors, ready time and `los` response are unchanged to four digits.
