# div30 bench: CPU time a corner

## Where the time goes

The div30 bench makes four ngspice runs of the same deck. Every run has the 5 ps step ceiling, and every time point sits at it, so a run costs in proportion to its simulated time. The deck holds about 690 PSP devices, 482 of them in div30 with the kit flops inside it. A time point takes about 3.6 Newton iterations, and the evaluation of the devices is about 88 % of the transient's time (ngspice's rusage on a 5 ns scratch copy of the first sweep deck at tt).

| Run | Simulated time | Time points at tt | Gives |
|---|---|---|---|
| illegal, beside the sweep | 84 clock periods and 3 ns (25.4 ns) | 5,088 | illegal_recovery_cycles |
| realign_1 | 8.5 ns of lead-in, three realignments 40 clock periods apart, two FDIV periods (55.5 ns) | 11,236 | the three start phases, count_ok, duty_pct, both currents |
| realign_2 | lead-in and two realignments (27.9 ns) | 5,676 | first bisection of each jump |
| realign_3 | the same | 5,680 | second bisection, brackets of 22.2 ps |

At ss only one jump is found and the bench stops in realign_2, so it makes three runs there.

Besides the transient, each sweep run spent 26 s of CPU on its operating point on an idle machine. On the sweep deck both gmin steppings fail at tt, ss and ff (the logs of the clean-clone CI run of 2d3273e) before source stepping converges, and the failed attempts take about 20 s of that. The illegal-state run converges in its first dynamic gmin stepping from its forced levels and takes about 8 s.

## What we changed

- The sweep runs set `.options gminsteps=0`, so their operating point goes straight to source stepping. In scratch copies of the first sweep deck (operating point and 10 ps of transient only) this took 6.4 s of CPU at tt against 25.9 s, both run side by side on the otherwise idle machine, and 10.4 s at ss against 33.4 s on the loaded machine. The node voltages of the two operating points agree to within 10 uV at tt and 1 nV at ss. Source stepping alone also converges at the four crossings of crossings/crossings.toml. At ss_cold it lands on the same point as the gmin stepping that succeeds there, to within 1 uV, but it takes 18.7 s there against 7.8 s.
- Every run saves only the vectors it writes (`.save`). The waveforms written are the same to the last digit (the illegal-state files before and after are identical at tt, ss and ff), and the memory of a 4 ns scratch run fell from 87 to 68 MB. Run side by side on the same load, the CPU did not change measurably (43.2 s and 44.2 s for 5 ns).

The schedule, the step ceiling, the runs and the measurement code are as before.

## Results

Schematic, `signoff sim signoff/omelock.toml div30 --corner CORNER` from a copy of 60fb141 (before) and the same copy with this change (after). For the CPU comparison each pair ran side by side, each bench pinned to one core of the shared 8-core machine (load average 7 to 12), so both saw the same load. The wall time of these pinned runs means nothing, because each bench then shares its core with its own illegal-state run and with other jobs.

| Corner | Run | first_edge_ps | min, max (ps) | jump_bracket_ps | count_ok | duty_pct | illegal_recovery_cycles | current_ua | retime_current_ua | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | before, pinned | 90.0849 | -66.3048, 90.0849 | 22.2222 | 1 | 50.2326 | 46 | 1186.62 | 166.946 | 1021 s |
| tt | after, pinned | 90.0849 | -66.3048, 90.0849 | 22.2222 | 1 | 50.2326 | 46 | 1186.62 | 166.946 | 1020 s |
| ss | before, pinned | no figure | | | | | 49 (log) | | | 613 s |
| ss | after, pinned | no figure | | | | | 49 (log) | | | 568 s |
| ff | before, pinned | 705.889 | -705.889, -550.032 | 22.2222 | 1 | 50.0792 | 45 | 1285.41 | 181.908 | 1135 s |
| ff | after, pinned | 705.889 | -705.889, -550.032 | 22.2222 | 1 | 50.0792 | 45 | 1285.41 | 181.908 | 1035 s |
| tt | before, alone | 90.0849 | -66.3048, 90.0849 | 22.2222 | 1 | 50.2326 | 46 | 1186.62 | 166.946 | 1101 s, 1068 s of wall |
| tt | after, alone | 90.0849 | -66.3048, 90.0849 | 22.2222 | 1 | 50.2326 | 46 | 1186.62 | 166.946 | 815 s, 693 s of wall |

CPU is the bench's cpu_s (its ngspice runs), except at ss, where the bench stops before it prints and the figure is the user and system time of `signoff sim`. Every printed figure is the same before and after to its last digit. At ss both stop with "no FDIV edge within a FREF period of the realignment at 8.8471e-09", and realign_1 gives the same residuals there before and after (+1569.35, -3722.05 and -3812.23 ps).

The change saves about 20 s of CPU a sweep run, 60 s a corner at tt and ff and 40 s at ss, which is 4 to 6 %. That is smaller than the scatter from the load. The pinned pairs gave 45 s less at ss, 100 s less at ff and 2 s less at tt, where the load fell to nearly nothing while the before run made its last bisection. The runs marked "alone" ran one after the other on two cores while the load average rose from about 1 to 12 during the first, so their difference of 286 s says nothing about the change. The bench's wall time falls by the same 20 s a sweep run, since the illegal-state run goes beside the sweep.

## Why the bench stays above 5 minutes

The bench still takes about 17 minutes of CPU a corner at tt and ff and 9.5 at ss, against the plan's 5. Nearly all of it is simulated time that a figure needs:

- Each realignment costs 40 clock periods (10.7 ns). The divider counts 30 periods from the release to the realigned edge, and the next flush must start 2.5 ns ahead of the next realigning edge. The last realignment of a run needs 8.5 ns after it.
- The 8.5 ns of lead-in clear en and done and arm the divider, and their timing is set by the latencies at ss (the note on the first realignment on the clearing pulse).
- first_edge_ps and its ends rest on the brackets of 22.2 ps, which take seven realignments in three sequential runs. With one bisection the same runs at tt give 89.77 ps, with first_edge_min_ps at -88.53 against -66.30, because the bound extends each bracket end by the whole bracket.
- count_ok and duty_pct need two whole FDIV periods after the last realignment (17 ns with margin).
- The illegal-state run needs 77 clock periods after the clocks start. Its first legal FDIV period ends at 20.9 ns at tt and at 22.7 ns at ss, where the clocks start 1.7 ns late, so its 25.4 ns leave 2.7 ns at ss.

Of the 137 simulated nanoseconds at tt, only about 7 ns lie after the last edge that a figure reads (1.5 ns in realign_1, 0.5 ns in each bisection run and 4.5 ns in the illegal-state run).

## Not taken

- A larger step ceiling. From 2.5 to 5 ps the residual moved by 0.7 ps (the div30 bench note), and in the divider bench each point took more iterations above 4 ps (the divider bench CPU note), so a higher ceiling would move figures for a small gain.
- A shorter lead-in, a spacing of 36 clock periods or a shorter illegal-state run. Together they would save at most about 14 ns (10 %), and each cuts into a margin set at ss.
- Bisection runs with one realignment each, side by side. Each run adds its operating point and lead-in, so the CPU rises.
- Starting realign_2 beside the count periods of realign_1, from the residuals written when realign_1 reaches its last realigned edge (ngspice stop and resume). That saves about 2 minutes of wall a corner and no CPU.
- One adaptive run for the whole sweep, choosing each bisection phase while the transient runs. It would save two operating points and two lead-ins, about 10 % of the CPU, but it needs a FREF source driven during the run.
