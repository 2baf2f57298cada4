# Control logic

`lulsa_ctrl` starts the oscillator, picks its band, runs the frequency-locked helper until the sub-sampling
path can take over, and watches the lock and the reference. It runs on CLK_REF2 and CLK_FB2, both 62.5 MHz.
Every window, wait and count is a constant of `lulsa_pkg.sv`, and the loop model reads them from there.

| Module | Clock | Function |
|---|---|---|
| lulsa_ctrl | both | top level, reset synchronisers, the pumps and locked gated by the loss-of-reference flag |
| sequencer | CLK_REF2 | states, registered outputs, window requests outside the search |
| band_search | CLK_REF2 | binary search of BAND with PRESET high, and the range check of bands 0 and 7 |
| fb_counter | both | window timer and handshake on CLK_REF2, one counter and one window synchroniser on each edge of CLK_FB2 |
| ref_monitor | both | Gray count on CLK_REF2, lor on CLK_FB2, the loss-of-reference flag and its synchroniser on CLK_REF2, a toggle on CLK_FB2 and its synchroniser on CLK_REF2 |
| lock_detect | CLK_REF2 | runs of valid windows within the tolerance and off by the error limit |
| regs | CLK_REF2 | register block |

fb_counter and lock_detect are instantiated twice. The first pair counts every window of the sequence, the
second counts short windows in LOCKED beside the long ones.

Reset is asserted asynchronously and released on the second edge of each domain's own clock. A domain whose
clock does not run stays in reset, so every output is defined from the moment rst_n falls.

## Clock-domain crossings

| Signal | From | To | Scheme |
|---|---|---|---|
| rst_n | asynchronous input | CLK_REF2, CLK_FB2 | asynchronous assertion, release through two flops in each domain |
| reg_addr, reg_wdata, reg_we | bus | CLK_REF2 | none, the bus must be driven from CLK_REF2 |
| Gray pair of ref_monitor | CLK_REF2 | CLK_FB2 | Gray count through two flops, the first on the falling edge |
| lor into the flag | CLK_FB2 | CLK_REF2 | asynchronous set of the flag, then a two-flop synchroniser to lor_seen |
| toggle of ref_monitor | CLK_FB2 | CLK_REF2 | two-flop synchroniser, and a third flop whose difference restarts HOLD's timer |
| flag into FLL_EN, SS_EN and locked | CLK_REF2 flag | outputs | asynchronous set, gating registered outputs that are already low whenever the flag can be released |
| window request of each fb_counter | CLK_REF2 | CLK_FB2 | two-flop synchroniser on each edge, the level held for the whole window |
| count and void flag of each fb_counter | CLK_FB2 | CLK_REF2 | handshake, a toggle through a two-flop synchroniser and an edge detector, with the data held from the close until the next window opens |

The flag is cleared synchronously in HOLD, FAIL and IDLE. Its asynchronous set can be released near a
CLK_REF2 edge only while that clear is active, because elsewhere its D input is already high. In those states
the pumps and locked are low, so a late resolution of the flag reaches the synchroniser alone.

The outputs lor (CLK_FB2) and locked (CLK_REF2, gated asynchronously by the flag) must be synchronised by the
receiver. Every other output is a CLK_REF2 register.

signoff's structural clock-crossing check belongs to configurations of kind block. This logic has none (its
bench is a command bench in the configuration of kind models), so no structural crossing check runs on it. The
crossings rest on the table above and on the testbench's cases.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| clk_ref2, clk_fb2 | in | reference and feedback divided to 62.5 MHz |
| rst_n | in | asynchronous reset, low active |
| reg_addr[1:0], reg_wdata[15:0], reg_we | in | register bus, sampled on CLK_REF2 |
| reg_rdata[15:0] | out | read data, one cycle after the address |
| en | out | bias and oscillator on |
| preset | out | VCTRL and C1 held at VSEARCH |
| fll_en | out | helper pump on |
| ss_en | out | sub-sampling pump on |
| band[2:0] | out | bank code |
| locked | out | lock, CLK_REF2 domain, cleared at once by lor |
| lol, cal_fail | out | status, CLK_REF2 domain |
| lor | out | loss of reference, CLK_FB2 domain |

## Registers

| Address | Name | Bits |
|---|---|---|
| 0 | CTRL | 0 enable (reset 1), 1 restart (write 1, reads 0), 2 band_override |
| 1 | BAND | 2:0 band used when band_override is set; reads the band in use |
| 2 | STATUS | 0 locked, 1 lol, 2 lor as seen on CLK_REF2, 3 cal_fail, 7:4 state |
| 3 | COUNT | 12:0 count of the last window that completed |

## States

The outputs are registered from the next state, so FLL_EN falls and SS_EN rises on the same CLK_REF2 edge at
handover. The loss-of-reference flag clears FLL_EN, SS_EN and locked at once, whatever the state.

| Code | State | EN | PRESET | FLL_EN | SS_EN | locked | Leaves |
|---|---|---|---|---|---|---|---|
| 0 | IDLE | 0 | 0 | 0 | 0 | 0 | at once while enable is set |
| 1 | STARTUP | 1 | 0 | 0 | 0 | 0 | after STARTUP_CYCLES, to SEARCH, or to PRESET with band_override |
| 2 | SEARCH | 1 | 1 | 0 | 0 | 0 | to FLL when the search ends, to FAIL |
| 3 | PRESET | 1 | 1 | 0 | 0 | 0 | after PRESET_CYCLES, to FLL |
| 4 | FLL | 1 | 0 | 1 | 0 | 0 | to SETTLE on a window within LOCK_TOLERANCE |
| 5 | SETTLE | 1 | 0 | 1 | 0 | 0 | after FLL_SETTLE_CYCLES, to TRACK |
| 6 | TRACK | 1 | 0 | 0 | 1 | 0 | to LOCKED or back to FLL |
| 7 | LOCKED | 1 | 0 | 0 | 1 | after a good long window | to FLL on two long or two short windows in error |
| 8 | HOLD | 1 | 0 | 0 | 0 | 0 | when the loss-of-reference flag has cleared, or to FAIL after HOLD_TIMEOUT_CYCLES without a change of the CLK_FB2 toggle |
| 9 | RELOCK | 1 | 0 | 0 | 1 | 0 | to LOCKED or to FLL |
| 10 | FAIL | 1 | 1 | 0 | 0 | 0 | on restart or enable cleared |

BAND is 0 in IDLE and STARTUP, follows the search in SEARCH, and holds the band under trial afterwards.
restart sends every state to STARTUP and clears locked, lol and cal_fail.

SETTLE keeps the helper on for FLL_SETTLE_CYCLES (128 cycles, 2.05 us) after its good window. The helper's
first pulses leave charge on C1 that returns through R with R C1, 0.62 us at ss_hot, and once FLL_EN falls
VCTRL settles onto C1 within some tens of ns, so an earlier handover gives the sub-sampling path a tank that
is off by the gap times Kv (the document Loop model, Sequence). One timer counts every wait of the sequence
and is as wide as the longest.

## Counting

A window lasts WINDOW_CYCLES (64) or LONG_WINDOW_CYCLES (1024) cycles of CLK_REF2. Each edge of CLK_FB2 has
its own synchroniser of the window request and its own counter, so the sum reads 128 (or 2048) at exactly
4.000 GHz and can be odd. The falling-edge count is taken on the rising edge before it is added, and the
window closes a whole cycle after that count's last step, so the sum is a full-cycle path (the direct
half-cycle path missed setup at the flow's slow corner). The sum returns by a toggle handshake. A window that
lor touched is marked void and ignored by the lock detector. Windows in flight when the state changes are
discarded. When no handshake returns within COUNT_TIMEOUT_CYCLES of the window's end, CLK_FB2 is taken as
stopped and the sequencer goes to FAIL.

## Band search

The search starts from band 4 with PRESET high. For each bit from the top it waits (PRESET_CYCLES for the
first, BIT_WAIT_CYCLES for the others), counts one short window, and clears the bit if the count exceeds
COUNT_TARGET. The first window is requested PRESET_CYCLES + 3 cycles (368 ns) after PRESET rises. That is
1.4 times the slowest settling of VCTRL and C1 to within 5 mV of VSEARCH found on bias and loop_filter, 263 ns
at ss, 1.71 V and -40 C from a discharged filter (`make preset-settling`, schematic, and the crossings). When it ends on band 0 or 7, one more window is counted there, and a count BAND_REACH or more
above (band 0) or below (band 7) the target ends in FAIL, since no band tunes that far from VSEARCH.

## Latencies

The loop model steps whole CLK_REF2 cycles and takes the latencies below from the logic, since the package
does not hold them. The logic bench measures each in the RTL over all of its cases and fails when the
latest case, rounded up to a whole cycle, differs from the model's figure. The count's return is taken
over every window, in every state, so that the search is held to the latest phase as well.

| Latency | From | To | Measured | Model |
|---|---|---|---|---|
| first search window | PRESET rises | the window's request | PRESET_CYCLES + 3 | PRESET_CYCLES + 3 |
| count return | a window's close | ready | 5 to 6 | |
| next window, outside the search | ready | the next request in the same state | 1 | 7 from a close |
| next window, in the search | ready | the next bit's request | BIT_WAIT_CYCLES + 3 | 7 + BIT_WAIT_CYCLES + 2 from a close |
| hold | the first returning reference edge | SS_EN rises in RELOCK | 5.5 to 6.5 | 7 |

The hold was measured over 64 returns from lock with CLK_FB2 moved against CLK_REF2 in 0.5 ns steps over
16 ns, after dropouts of 250 and 251 reference cycles, and over the dropout cases. The synchroniser of the
loss-of-reference flag delays the entry into HOLD by two cycles, but HOLD has to wait as long for lor to
fall (two to three CLK_FB2 cycles after CLK_REF2 resumes), so the hold did not change. The count's return and
the next request are timed on both counters. A span in which the reference stops is left out, since the stop
adds time but no CLK_REF2 cycle.

## Lock and loss of lock

| Rule | Windows | Action |
|---|---|---|
| FLL run | one short window within LOCK_TOLERANCE | SETTLE, then handover |
| lock | LOCK_WINDOWS short windows in a row within LOCK_TOLERANCE (TRACK, RELOCK) | LOCKED |
| locked | a long window within LONG_ERROR (LOCKED) | locked set, lol cleared, the returns to the FLL forgotten |
| short-window error | ERROR_WINDOWS short windows in a row off by RELOCK_ERROR or more (TRACK, RELOCK, LOCKED) | FLL on the same band, lol set from LOCKED and RELOCK |
| no lock | FLL_WINDOWS_MAX short windows in TRACK or RELOCK without a lock | the same |
| long-window error | ERROR_WINDOWS long windows in a row off by LONG_ERROR or more (LOCKED) | the same |
| failed FLL run | FLL_WINDOWS_MAX windows without one within the tolerance, or a second counted return to the FLL | the neighbour band in the direction of the error, then the other neighbour, with PRESET first; then FAIL |

locked is set only by a good long window, after a cold start as after a dropout or a loss of lock, because
short windows within one count let an oscillator held 30 to 60 MHz off at a rail through TRACK into LOCKED.
After a cold start it therefore rises one long window (16.5 us) after LOCKED is reached. In LOCKED the short
windows run beside the long ones, so an error of RELOCK_ERROR or more acts after two short windows in a row in
every state that has SS_EN high.

Every return from TRACK, RELOCK or LOCKED to the FLL counts against the band, and the second without a good
long window in between gives the band up. The first return after a dropout from lock is not counted, until a
good long window has passed, so dropouts that come back far off never move a good band. A new calibration (the
end of a search, or PRESET on a band set through the registers) clears that excuse together with the count of
returns, so a restart in RELOCK starts the next band with neither. This ends the rounds of FLL, SETTLE and
TRACK on an oscillator pinned one or two counts off, which no window ever reads off by RELOCK_ERROR.

A count error acts only when two valid windows in a row show it, so a few missing reference edges, which
stretch one window by a count each, leave the lock alone. The FLL is never restarted while the counts are
within one.

## Loss of reference

ref_monitor watches a two-bit Gray count of CLK_REF2 cycles. The pair changes every cycle while each bit
holds for two, so a sample taken on a change is wrong in one bit at most and reads as the old or the new
state. In lock no more than two samples in a row agree, and a false lor would need CLK_FB2 near three times
CLK_REF2. The first synchroniser stage samples on the falling edge of CLK_FB2, and lor rises after
LOR_FB2_CYCLES cycles without a change.

lor voids the open windows and sets the loss-of-reference flag asynchronously on CLK_REF2. The flag clears
FLL_EN, SS_EN and locked at once and holds them low until HOLD clears it, and it reaches the sequencer only
through a two-flop synchroniser (lor_seen), since lor can rise in any phase of a running CLK_REF2 after a short
dropout. The sequencer then enters HOLD, clears the flag there, and resumes by the state that was interrupted:

| Interrupted | Resumes in |
|---|---|
| STARTUP | STARTUP, from the start of the wait |
| SEARCH | SEARCH, from its first bit |
| PRESET | PRESET |
| FLL, SETTLE, TRACK | FLL on the same band |
| LOCKED, RELOCK | RELOCK: SS_EN on at once, the band kept, the first window after RELOCK_WAIT_CYCLES |
| HOLD | HOLD stays until the flag clears, then resumes as for the first stop |
| FAIL | FAIL, without passing through HOLD |

When CLK_FB2 stops during a dropout, lor stays high and the flag cannot clear. HOLD then ends in FAIL once
CLK_REF2 has run HOLD_TIMEOUT_CYCLES (32) cycles in it without a change of a toggle that CLK_FB2 flips every
cycle, read through two CLK_REF2 flops. Every change restarts the count, so a reference that returns in
short bursts, each too short for HOLD to end, never reaches FAIL while the oscillator runs. A toggle sampled
at CLK_REF2 looks stopped only with CLK_FB2 near an even multiple of CLK_REF2's frequency, far outside every
band. The flag is also cleared in FAIL and IDLE, so STATUS shows lor only while the pin is high.

In the logic bench's cases (RTL in Icarus, with the seven-point tuning tables and each corner's VSEARCH,
`signoff sim signoff/lulsa.toml logic` on c5ac3aa) the figures below were measured. Stops are counted from the
first missing reference edge, returns from the first returning one, and 100 ns is required for the fall of the
pumps.

| Figure | Measured |
|---|---|
| SS_EN low after a stop (40 stops with SS_EN high) | at most 80.0 ns |
| FLL_EN low after a stop (6 stops with FLL_EN high) | at most 83.8 ns |
| locked low after a stop (45 stops with locked high) | at most 78.0 ns |
| locked high again after a return in phase (73 returns from lock) | 19.48 to 19.59 us |
| locked high again after a return 125, 60 and 20 MHz off | 23.6, 39.4 and 56.8 us |
| locked low after a 125 MHz step in LOCKED, at 8 points of the short window | 2.16 to 3.14 us |
| FLL_EN high after a 125 MHz step in TRACK | 2.32 us |
| FLL_EN high after a return 125 MHz off | 2.90 us |
| FAIL after a return with CLK_FB2 stopped | 0.55 us |
| locked high again after the last of 12 bursts of 4 to 12 edges (12 runs from LOCKED) | 19.56 us |
| locked high after the last of 12 bursts (12 runs from SEARCH) | 24.76 to 24.86 us |
| CLK_REF2 cycles in HOLD before FAIL, CLK_FB2 stopped (25 runs) | 32 |
| cal_fail after a restart 4 cycles into RELOCK, band 0 at 4.056 to 4.061 GHz | 42.4 to 115.4 us, at most two handovers a band |

The helper pump runs on without reference edges and slows the oscillator during the stop, which stretches
the CLK_FB2 cycles that lor counts, so the margin is kept for that case.

Five missing reference edges in a row raised lor at four of eight phases of CLK_FB2, and six to eight at
every phase, always after CLK_REF2 had resumed. Such a dropout passes HOLD and RELOCK, with locked low from the
stop until a good long window and FLL_EN low throughout. A dropout that leaves lor low keeps the lock.
