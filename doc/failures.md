# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures come from schematic runs of the benches named.

## Read stack far too strong
The first-cut read stack (0.84/0.15 for both devices) drew 238 uA at tt, six times the planned 40 uA, and even 0.42/0.15 drew 108 uA. That would discharge RBL in a few tens of picoseconds and leave the replica no room to lead the data. Both read devices are now 0.42/0.60, which gives 40.4 uA at tt, 32.5 uA at ss_cold, 23.4 uA at fs_hot (the slowest), 42.5 uA at sf_cold and 49.6 uA at ff_hot (one cell, no mismatch).

## Pull-up leakage fixes the pull-up length
A single-cell run at ff_hot (1.98 V, 85 C, schematic, no mismatch) counted the supply and all three bitlines into one cell with both wordlines low:

| pull-up L (um) | cell total, q=0 / q=1 (pA) | off pull-up (pA) |
|---|---|---|
| 0.15 | 3719 / 3721 | 3675 |
| 0.35 | 46.5 / 48.7 | 1.40 |
| 0.40 | 44.5 / 46.6 | 0.38 |
| 0.45 | 43.5 / 45.6 | 0.14 |
| 0.50 | 42.8 / 44.9 | 0.06 |

At minimum length the pull-up alone leaks 3.7 nA, so 256 cells would take about 1 uA of the 2 uA limit. From 0.35 um on, the off nfets dominate (pull-down 12.9 pA, write access 15.2 pA, read access 4.3 pA). We chose 0.40 um, which stays clear of the short-channel knee and keeps some SNM that longer devices give up.

## Write-margin DC sweep landed on either branch
A DC sweep of the write bitline reported 1589 mV at tt. signoff runs ngspice with ngbehavior=hsa, under which each sweep point is solved afresh, so the latch settled on either branch. The bench now writes a known state and ramps each write bitline down over 800 ns in a transient. The flip lags the static trip by about 5 mV, which lowers the figure slightly.

## Failed write-margin measure printed the other side
When one flip measure failed, its vector was left undefined and the deck printed the other side's value as the margin. Each flip point now starts at -1, and a failed measure ends the run with an error line and no figure.

## Floating forcing source gave identical SNM half-curves
The first SNM bench forced q and qb through one source floating between them, which set only their difference, so both half-curves came out the same. Each node is now forced by its own ground-referenced source through a resistor that `alter` opens or closes, so both halves come from one instance with one mismatch draw.

## Macro run far too slow
The first 50 ns of the macro bench took about 9 minutes, so the 530 ns pattern would have taken well over an hour. Three causes: the deck ran the transient twice (an `.tran` line and a `run` in the control section, since batch mode runs both), the 20 ps print step capped the internal step at 20 ps, and reltol was tightened to 1e-4. The deck now runs one `tran 100p` from its control section, the configuration uses KLU, and reltol is left at its default. On a 20 ns slice KLU alone halved the time and the 100 ps step halved it again.
