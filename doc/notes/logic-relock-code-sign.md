# Relock TRK code loaded at the rail

The first sequencer RTL loaded TRK = 16 at the start of a relock where the bit-true copy loaded 7. The logic bench stopped at the first cycle in restart, in the case that relocks after a power-down.

## Cause

The relock reloads TRK with clamp(floor(G I + 1/2) + 8, 0, 16). The clamp compared the signed steer with `-LevelWidth'(TrkMid)`, but TrkMid is an unsigned package constant, so the size cast and its negation stayed unsigned, and so did the whole comparison. A steer of -1 then read as a large positive number and was clamped to the top rail.

## Fix

The bounds are signed localparams (HeldMin, HeldMax), as the filter's SteerMin and SteerMax already were. Every clamp of a signed value in the sequencer compares with a signed constant or a signed expression.
