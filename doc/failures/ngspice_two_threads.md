# CI took over 180 CPU minutes on a slower machine

A clean-clone run of `.ci/run` at 46015c9, which changed only documents, took 5122 s and 423.4 CPU minutes, where the same benches had taken 117.7 to 142.9 minutes before. The limit is 180. The figures were the same as before.

Cause: two things add up. The ngspice here is built with OpenMP and evaluates devices on two threads a run unless `num_threads` is set. The decks that signoff runs did not set it (the Python benches' start-up files did), and signoff runs one deck a core, so each run's second thread competed for a core that another run already held. The machine is also slower: the `los_detector` block bench (`signoff sim benches/blocks/blocks.toml los_detector --corner tt -j 1`) takes 51 s of CPU on it, where the block's note gives about 25 s.

Fix: every deck under `benches/` and `benches/blocks/` sets `num_threads=1` at the top of its control section. The clean-clone run at 3a83d96 then took 4069 s and 360.3 CPU minutes, and the one at c20e651 3696 s and 330.5, with every figure the same as at 46015c9. That fixes the thread count only, and the limit is still missed on this machine (`ci_cpu_minutes` in `signoff/pending`). By the times of the run folders of the run at c20e651, the `cal` runs (45, with the mismatch samples) take about half of the sign-off's simulation time, and `eye` and `sens` nearly a fifth each.
