# CI failed on its own time report

The first clean-clone run of `.ci/run` with the drawn comparator passed every test and both sign-off runs, then exited 2. The time report that the script runs on exit named an awk variable `system`, which is an awk built-in, so awk stopped with a syntax error, and under `set -e` the failed command substitution ended the script with that status. Calling `times` inside the command substitution would also have read the subshell's children, which are none, and printed 0 minutes.

The report now writes `times` to a file from the script's own shell, reads the children's line with awk using plain variable names, falls back to "unknown" if awk fails, and exits with the status that the script had. The next clean-clone run printed 27 min 24 s of wall time and 193.5 CPU-minutes and exited 0.
