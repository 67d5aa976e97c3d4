# CI: DCO and TDC bench time-outs under load

## Cause

The landing CI run of c8ec778 ended with SIGNOFF FAIL for the top level, and `make datasheet` then stopped because the DCO bench had left no code table at tt. The part of that run's log that we could read does not show the DCO bench's own line, so the cause is inferred, not read. The DCO bench takes about 5 minutes of wall a corner on an idle core (two runs side by side, tt and its 125 C run, 10.4 minutes of CPU in all, `signoff sim signoff/omelock.toml dco --corner tt` on this machine). Since the loop bench starts its transistor run at once from its stored start, three transistor runs at five nice steps above the rest and their confirmation runs share the machine with the model, div30 and DCO benches from the first minute. At that load a normal-priority run gets a quarter to a half of a core, which puts the DCO bench near or past its former 20 minutes.

## Fix

- The DCO bench has 40 minutes and the TDC bench 30 (the default), about eight and five times their idle wall time. Neither is a limit on a figure. They guard only against a hung run.
- The loop bench keeps its priority, since its transistor run is the critical path of CI.
