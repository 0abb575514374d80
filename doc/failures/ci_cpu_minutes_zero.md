# CI reported zero CPU minutes

The first clean-clone run of `.ci/run` with the CPU figure ended on "wall time 839 s, CPU 0.0 min", although it had run the whole sign-off.

Cause: the figure came from `times` inside a command substitution. Bash runs a command substitution in a subshell, and `times` there reports the subshell's own children, which are none. The check of the function on a short script gave 0.0 too, and was read as a rounding of a 1.5 s child.

Fix: `times` now writes to a temporary file from the script's own shell, and awk reads the file. A script that runs 10 s of Python now reports 0.2 min.
