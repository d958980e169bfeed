# rx_ctrl registers

The host port runs on `clk_core` (125 MHz, 8 ns). A write takes `reg_addr`, `reg_wdata` and `reg_we` on a rising `clk_core`. A read is combinational, so `reg_rdata` shows the register at `reg_addr` after the last rising edge. Unused bits and the addresses 0x1C to 0x1F read as 0, and writes to read-only fields are ignored.

## Clocks and resets

`clk_core` is `clk_word` divided by two in a flop of `rx_ctrl`, and a complementary twin of that flop paces the gearbox, so the clock net itself drives no data pin. The twelve bits of `data` and `mon` are captured together on every rising `clk_word`. Two captures are paired on the `clk_word` edge where `clk_core` falls, and the core registers the pair on the next rising `clk_core`. Every path from `clk_word` flops to `clk_core` flops therefore has a whole `clk_word` period (4 ns), and for the flow `clk_core` is a generated clock (divide by 2) at the divider flop's output. `cmp_q` goes through two flops on `clk_core`.

`rst_n` clears every flop at once. It is released through two flops on `clk_word` and then two on `clk_core`, and `clk_core` stands still while the first pair holds. Host writes are taken from the third rising `clk_core` after `rst_n` rises.

## Map

| Address | Name | Bits | Reset | Access | Meaning |
|---|---|---|---|---|---|
| 0x00 | CTRL | [0] START | 0 | W1 | 1 starts the bring-up (termination calibration, centre-tap settle, offset calibration, mission) and aborts whatever loop is running. Ignored while POWER_DOWN is 1. Reads 0 |
| | | [1] SCAN | 0 | W1 | 1 starts the margin scan. Accepted in mission (STATE 4) when no scan runs, ignored otherwise. Reads 0 |
| | | [2] POWER_DOWN | 0 | RW | 1 drops `en`, `cal_en` and `cal` and aborts every loop. Writing 0 again runs the whole bring-up, settle wait included |
| 0x01 | STATUS | [2:0] STATE | 0 | RO | 0 idle, 1 termination calibration, 2 centre-tap settle, 3 offset calibration, 4 mission, 5 mission recalibration, 6 power-down, 7 adaptation. STATE follows the sequencer one `clk_core` cycle later |
| | | [3] TRAINED | 0 | RO | the last bring-up reached mission. Cleared by START and POWER_DOWN |
| | | [4] SCAN_BUSY | 0 | RO | a margin scan runs, the adaptation's scans included |
| | | [5] SCAN_DONE | 0 | RO | the last scan finished. Cleared when a scan starts |
| | | [6] PRBS_LOCK | 0 | RO | the PRBS7 checker is locked |
| | | [15:8] RECAL_RUNS | 0 | RO | mission recalibration runs since the last bring-up, saturates at 255 |
| 0x02 | FLAGS | [0] TERM_FAIL | 0 | RO | termination calibration failed (no pass flipped inside the range, or the trips are more than 24 apart) |
| | | [1] EP_FAIL | 0 | RO | E+ offset calibration failed in its last attempt |
| | | [2] EN_FAIL | 0 | RO | E− likewise |
| | | [3] OP_FAIL | 0 | RO | O+ likewise |
| | | [4] ON_FAIL | 0 | RO | O− likewise |
| | | [5] MON_FAIL | 0 | RO | monitor zero search failed in its last attempt |
| | | [6] TERM_TIMEOUT | 0 | RO | termination calibration or a mission recalibration run timed out |
| | | [7] OFFSET_TIMEOUT | 0 | RO | offset calibration timed out |
| | | [8] SCAN_TIMEOUT | 0 | RO | the margin scan timed out. Cleared when a scan starts |
| | | [9] EP_RETRY | 0 | RO | the E+ sweep was run a second time |
| | | [10] EN_RETRY | 0 | RO | E− likewise |
| | | [11] OP_RETRY | 0 | RO | O+ likewise |
| | | [12] ON_RETRY | 0 | RO | O− likewise |
| | | [13] MON_RETRY | 0 | RO | the monitor sweep was run a second time |
| | | [14] RECAL_STUCK | 0 | RO | a mission recalibration run read the same `cmp_q` in every decision of both passes and held TERM |
| | | [15] SCAN_INVALID | 0 | RO | the last margin scan counted while PRBS_LOCK was 0, or found none of its four edges. Cleared when a scan starts |
| 0x03 | TRIPS | [5:0] TRIP_A | 0 | RO | trip code of pass A (`cmp_swap` low) in the bring-up's full sweep, 0 to 32 |
| | | [13:8] TRIP_B | 0 | RO | trip code of pass B (`cmp_swap` high) in the bring-up's full sweep, 0 to 32 |
| 0x04 | TERM | [4:0] | 16 | RW | termination code (`term_code`) |
| 0x05 | BOOST | [2:0] | 0 | RW | CTLE boost code. The adaptation starts its coarse sweep here and loads its result. Its value at START sets the codes the adaptation finds (see Adaptation) |
| 0x06 | TAP | [4:0] | 0 | RW | tap DAC code (h1), loaded by the adaptation |
| 0x07 | TRIM_EP | [4:0] | 16 | RW | E+ trim |
| 0x08 | TRIM_EN | [4:0] | 16 | RW | E− trim |
| 0x09 | TRIM_OP | [4:0] | 16 | RW | O+ trim |
| 0x0A | TRIM_ON | [4:0] | 16 | RW | O− trim |
| 0x0B | TRIM_MON | [4:0] | 16 | RW | monitor trim, never calibrated (the monitor's offset goes into MON_ZERO) |
| 0x0C | MON_CODE | [6:0] | 64 | RW | monitor DAC code |
| 0x0D | H1SIGN | [0] | 1 | RW | monitor threshold at +h1 (1) or −h1 (0) |
| 0x0E | MON_ZERO | [6:0] | 64 | RW | monitor code that reads zero at tap 0, where the scan starts |
| 0x0F | SETTLE | [15:0] | 1900 | RW | centre-tap settle wait in units of 1024 `clk_core` cycles (8.192 µs). 1900 is 15.56 ms. The `rx_vcm` bench at ss settles from discharged board capacitors to within 10 mV in 12.75 ms, and the reset value leaves 22 % over that. 0 skips the wait |
| 0x10 | RECAL | [15:0] | 12207 | RW | mission recalibration interval in units of 1024 `clk_core` cycles. 12207 is 100.0 ms. 0 turns recalibration off |
| 0x11 | OFFSET_SAMPLES | [15:3] | 256 | RW | samples per code in offset calibration. Bits [2:0] read as 0, and a value below 8 acts as 8 |
| 0x12 | SCAN_SAMPLES | [15:3] | 256 | RW | monitor samples per code in the margin scan, with the same rule |
| 0x13 | EDGE_ONE_UPPER | [6:0] CODE, [15] NOT_FOUND | 0 | RO | previous bit 1 (`h1sign` 1), data 1, stepping up |
| 0x14 | EDGE_ONE_LOWER | [6:0] CODE, [15] NOT_FOUND | 0 | RO | previous bit 1 (`h1sign` 1), data 0, stepping down |
| 0x15 | EDGE_ZERO_UPPER | [6:0] CODE, [15] NOT_FOUND | 0 | RO | previous bit 0 (`h1sign` 0), data 1, stepping up |
| 0x16 | EDGE_ZERO_LOWER | [6:0] CODE, [15] NOT_FOUND | 0 | RO | previous bit 0 (`h1sign` 0), data 0, stepping down |
| 0x17 | PRBS_ERRORS | [15:0] | 0 | RO, clear on write | PRBS7 errors of every word, locked or not, saturating at 65535. Any write clears it |
| 0x18 | MON_RANGE | [0] RANGE | 0 | RW | monitor range on `mon_range` when no loop drives it, 0 for ×1 and 1 for ×2. Also the scan's range when SCAN_FORCE is 1 |
| | | [1] SCAN_FORCE | 0 | RW | 1 runs the scan in RANGE only, 0 lets it choose |
| | | [4] SCAN_RANGE | 0 | RO | range whose codes the four EDGE registers hold. Set when a scan starts |
| | | [8] MON_X2_FAIL | 0 | RO | monitor zero search at ×2 failed in its last attempt |
| | | [9] MON_X2_RETRY | 0 | RO | the monitor sweep at ×2 was run a second time |
| 0x19 | MON_ZERO_X2 | [6:0] | 64 | RW | monitor code that reads zero at tap 0 in the ×2 range, where a scan at ×2 starts |
| 0x1A | ADAPT | [0] ENABLE | 0 | RW | 1 runs the adaptation of BOOST and TAP in every bring-up, after offset calibration. With 0 the host's BOOST and TAP are used |
| | | [7:4] STEPS | 0 | RO | tap moves the refinement made, 0 to 8 |
| | | [8] FINISHED | 0 | RO | the last bring-up's adaptation ended and loaded BOOST and TAP |
| | | [9] CLOSED | 0 | RO | the eye was closed at the codes found (four edges within two codes of the zero, or the scan out of PRBS lock) |
| | | [10] STEP_LIMIT | 0 | RO | the refinement still wanted to move after eight steps and kept its best code |
| | | [11] REVERSED | 0 | RO | the refinement stopped where its direction reversed and kept the better of the two codes |
| | | [12] TIMEOUT | 0 | RO | the adaptation timed out |
| 0x1B | ADAPT_CODES | [2:0] BOOST | 0 | RO | boost code the last adaptation found |
| | | [12:8] TAP | 0 | RO | tap code the last adaptation found |

W1 fields act on a written 1 and read 0. FLAGS, TRIPS, RECAL_RUNS, MON_X2_FAIL, MON_X2_RETRY and the status fields of ADAPT are cleared when a bring-up starts, except SCAN_TIMEOUT and SCAN_INVALID, which belong to the scan. ADAPT_CODES keeps the codes of the last adaptation until the next one ends.

## Who drives the code pins

Every code register can be written by the host at any time, and the loops load their results into the same registers. The last write wins. A loop drives the pins it sweeps from its own working code while it runs, so a host write to such a register during the loop is stored but does not reach the pin, and the loop's result replaces it when the loop ends.

| Pin | While a loop runs | Otherwise |
|---|---|---|
| `term_code` | termination calibration or a recalibration run, which then loads TERM | TERM |
| `trim_ep`, `trim_op` | offset calibration with `force_sel` = 11, which then loads TRIM_EP and TRIM_OP | the registers |
| `trim_en`, `trim_on` | offset calibration with `force_sel` = 10, which then loads TRIM_EN and TRIM_ON | the registers |
| `trim_mon` | 16 during both monitor zero searches | TRIM_MON |
| `mon_code` | the monitor zero search at ×1, which then loads MON_ZERO and MON_CODE, the search at ×2, which loads MON_ZERO_X2, or the margin scan | MON_CODE |
| `mon_range` | 0 and then 1 during the monitor zero searches, or the scan's range | MON_RANGE.RANGE |
| `h1sign` | the margin scan | H1SIGN |
| `tap` | 0 during offset calibration, the adaptation's working code during the adaptation, which then loads TAP | TAP |
| `boost` | the adaptation's working code, which then loads BOOST | BOOST |
| `force_sel` | 11 or 10 during offset calibration | 00 |

A recalibration run reads TERM when it starts and loads at most one step from that value, so a host override of TERM in mission is tracked from there. Set RECAL to 0 to hold a written TERM. Every pin comes from a flop, one `clk_core` cycle after the value behind it.

The margin scan restarts the count of its present code, after the discard time, whenever the host writes TERM, BOOST, TAP, a trim, MON_CODE or H1SIGN while it runs. Writes to MON_CODE, H1SIGN and MON_RANGE reach the pins only after the scan ends, and a scan takes SCAN_FORCE and RANGE when it starts.

## Sequence and time-outs

After reset the lane is idle with `en` low and waits for START, so the host can program SETTLE, RECAL and the sample counts first. With ADAPT.ENABLE set the host also writes BOOST 4 before START, because the codes the adaptation finds depend on where it starts. The bring-up raises `en`, `cal_en` and `cal`, waits 4096 cycles for the replica and `cal_ref`, runs termination calibration, drops `cal_en`, waits SETTLE, runs offset calibration with the tap at 0, drops `cal`, runs the adaptation when ADAPT.ENABLE is set, and enters mission. TRAINED is set on entering mission. In mission a recalibration run starts every RECAL × 1024 cycles. It is held back while a scan runs.

| Step | Time-out (`clk_core` cycles) | On time-out |
|---|---|---|
| termination calibration, reference wait included | 65536 | TERM_TIMEOUT, TERM kept, sequence goes on |
| recalibration run, reference wait included | 65536 | TERM_TIMEOUT, TERM kept, back to mission |
| offset calibration | 16777216 | OFFSET_TIMEOUT, trims loaded so far kept, sequence goes on |
| margin scan | 16777216 | SCAN_TIMEOUT, edges found so far kept |
| adaptation | 16777216 | ADAPT.TIMEOUT, BOOST and TAP as they were, sequence goes on to mission |

At the largest sample count (65528) offset calibration with every sweep run twice takes 5.3 million cycles, and a scan that searches all 128 codes for every edge in both ranges takes 8.4 million, so neither time-out ends a working run. The adaptation runs up to 23 scans, so its time-out holds such scans up to a SCAN_SAMPLES of 4096. At the reset value of 256 it took 39,000 to 72,000 cycles in the logic bench's cases on both channels.

## Termination calibration

Each pass sweeps `term_code` up from 0. After each code change 32 cycles are left for the replica to settle, then eight comparator decisions are taken, each a `cmp_clk` pulse two cycles high followed by six low, with `cmp_q` read through its two-flop synchroniser in the last cycle. A code is flipped when at least five of the eight decisions are flipped, where a flipped decision is `cmp_q` = 1 in pass A (`cmp_swap` low) and `cmp_q` = 0 in pass B (`cmp_swap` high). The trip code is the first flipped code, 32 when no code flips, and 0 when code 0 is already flipped.

TERM is loaded with `(TRIP_A + TRIP_B) >> 1`, clipped to 31. For example trips 6 and 11 in either order load 8. TERM_FAIL is set when neither trip lies in 1 to 31 (no transition in either pass, as with an open or shorted pin or a stuck comparator) or the trips are more than 24 apart. The clipped mean is loaded in that case too.

In mission the legs carry data, so a recalibration run does not sweep them. It looks for each pass's trip near the present code c instead, with the same settle time and eight-decision majority as the full sweep. Pass A (`cmp_swap` low) starts at c. If c is flipped, the pass steps down one code at a time until a code is not flipped, and otherwise it steps up until one is. The trip is the lowest flipped code, as in the full sweep. The search stays inside a window of c − 4 to c + 4, cut at 0 and 31. A pass that is still flipped at the window's bottom reads the bottom, and one that is not flipped at its top reads the top plus one, just as a full sweep reads 0 and 32. Pass B (`cmp_swap` high) then searches the same way from the code where pass A stopped.

The run then moves the code one LSB toward `(trip_a + trip_b) >> 1`, the code a full sweep would load, or holds it when the two agree. Code 31 never moves up. The offset of the comparator cancels in the mean as it does in the full sweep, so the code keeps following the replica to within one LSB of a full calibration, at any offset the window holds. If the replica has drifted past the window, or the host has written TERM far from balance, both passes read the same window edge and the mean still points the right way. The code then walks back, one LSB every 32 cycles, to c or to its new value, and TERM is loaded. For example, at tt with the comparator's offset at +15 mV and the replica at balance, a run from c = 16 finds trips 19 and 14 and holds 16.

The legs see every code the search visits, one step at a time and never more than four codes from c. A comparator offset within a code of zero keeps them within c ± 2. A run takes 97 cycles for every code it decides, about 1000 cycles with a 15 mV offset, after the 4096-cycle reference wait.

TRIP_A and TRIP_B keep the trips of the bring-up's full sweep. A mission run's trips are clipped to its window and mean little without the code it started from, so they are not stored.

`cmp_swap` swaps the comparator's inputs between the passes, so a working comparator reads `cmp_q` = 0 in one pass and 1 in the other even when the replica lies far outside the window. A run in which `cmp_q` reads the same value in all its decisions sets RECAL_STUCK and holds the code, and the next runs go on as usual. A comparator whose offset is larger than the whole change of RCAL across the window reads the same way and also sets the flag. The legs then walk to both window edges in every run, so the host should set RECAL to 0 once it sees the flag.

## Offset calibration

Offset calibration runs four sweeps with `cal` high and the tap at 0. E+ and O+ are swept together with `force_sel` = 11 (even bits of `word` from E+, odd bits from O+), then E− and O− with `force_sel` = 10, then the monitor's `mon_code` 0 to 127 with its trim at 16 (all eight `word_mon` bits), first with `mon_range` low and then again with it high. After every code change 32 cycles are discarded before OFFSET_SAMPLES / 8 cycles of ones are counted, eight samples a cycle for each slicer.

A slicer's count n falls with the code. With N samples a code, the sweep accepts the code next to the first crossing (n ≥ N/2 at code k and n < N/2 at k + 1) whose count is nearer N/2, the lower one on a tie, provided the count three codes below it is at least 15N/16 and the count three codes above it is at most N/16. Code 0 or the top code stands in where the range ends sooner. When code k + 2 reads n ≥ N/2 again, as where a trim table steps back at a carry, the sweep picks again from k + 1 and k + 2 by the same rule and checks the counts three codes either side of the new pick. For example counts of N, 0, N and 0 at codes 14 to 17 load 15, and N, 0, N − 3 and 0 load 16.

A slicer whose count is 0 at every code is loaded with code 0, one whose count is N at every code with the top code, and both set its FAIL bit without a retry. Any other rejected shape sets RETRY and sweeps that pair again (or the monitor again). A slicer that fails its second sweep is loaded with the code whose count was nearest N/2 and keeps its FAIL bit. MON_ZERO and MON_CODE both take the monitor's code at ×1, and MON_ZERO_X2 takes its code at ×2, with MON_X2_FAIL and MON_X2_RETRY in place of MON_FAIL and MON_RETRY.

The ×2 zero is searched for with the line isolated, as the ×1 zero is, rather than derived from MON_ZERO. The monitor's own offset takes half as many codes at ×2, and the ×2 DAC's zero need not fall on the ×1 zero code, so no fixed rule maps one onto the other. A monitor offset of 20 mV, for example, moves the zero by about 8 codes at ×1 and 4 at ×2.

With `cal` set the noise at the slicers is about a tenth of a trim step, so the two codes of most crossings read N and 0. Such a tie says nothing about which code lies nearer zero, and the lower one can leave up to a whole trim step where the nearer leaves at most half of one.

## Adaptation

The adaptation chooses the CTLE boost and the DFE tap from margin scans, so the host needs no model of the channel. It runs once in each bring-up with ADAPT.ENABLE set, in STATE 7, after offset calibration and with `cal` low. Every scan is the margin scan described below, run with SCAN_SAMPLES, and starts 64 cycles after the adaptation has changed a code so that the PRBS checker can lock again.

Each scan is judged by its worse side. A side is the distance from the data slicer's threshold of its class (+h1 after a 1, −h1 after a 0) to the edge, so at ×1 it is the edge's distance in codes from the monitor's zero. At ×2 the monitor's h1 copy is doubled, so h1 is added back to ONE_UPPER and ZERO_LOWER and taken off ONE_LOWER and ZERO_UPPER. We count in nominal units of 40 µV, in which a monitor step is 63 at ×1 and 126 at ×2 and a tap LSB is 121, so that scans in the two ranges compare directly. A scan that counted out of PRBS lock loses to every other. Once a scan has gone on to ×2, the rest of the adaptation's scans start there.

The adaptation runs in three steps.

1. Coarse tap sweep. At the boost in BOOST it scans taps 0, 4, 8 and so on up to 28 and keeps the tap with the widest worse side. The sweep ends early once a tap's worse side falls two tap LSBs below the best so far, since the worse side falls by one LSB a code past its peak.
2. Boost sweep. At that tap it scans the boost codes from 0 upward, skipping BOOST, whose scan it already has, and keeps the widest worse side. It ends early in the same way once it has passed the best code.
3. Tap refinement. The previous-bit-1 and previous-bit-0 eyes sit 2·(h1 − tap) apart, where h1 is the channel's own. From the four sides of the best scan the residual is r = ((ONE_UPPER − ONE_LOWER) − (ZERO_UPPER − ZERO_LOWER)) / 4. When r exceeds half a tap LSB plus half a monitor step of the scan's range, the tap moves by r in whole tap LSBs (at least one) toward the channel's h1 and the scan is repeated there.

The refinement ends in one of four ways, each leaving the final codes in BOOST, TAP and ADAPT_CODES.

| End | Codes kept | Flag |
|---|---|---|
| the residual is within the band, or the move is cut off at tap 0 or 31 | the present tap | none |
| the move reverses the one before | the better of the two taps by worse side | REVERSED |
| a ninth move would follow | the best tap of the refinement | STEP_LIMIT |
| the eye is closed | the best tap of the refinement | CLOSED |

The eye counts as closed when all four edges lie within two codes of the monitor's zero or the scan counted out of PRBS lock. At tap 0 in a closed eye the residual reads about 0 and every boost ties, so without this rule the adaptation would report a closed eye as converged.

A tie in the worse side, common in ×2 steps, goes to the scan whose mean side less |r| is wider. That quantity follows the worse side without its quantisation. For example at ff on the 1 m channel boosts 3 and 4 both read 35 codes at ×2, and the tie goes to boost 3, whose eye is 6 mV wider on the model.

The band keeps the refinement from cycling. With h1 halfway between two tap codes at ×2, a residual that can carry half a monitor step of error moved an earlier rule +1 at one code and −1 at the other without end. The band of half a tap LSB plus half a monitor step is wider than that error, so the refinement stops at either code.

The adaptation makes a single pass and never returns to the boost sweep after the refinement, so the codes it finds depend on the boost it starts from. Every adaptation figure in these documents comes from a start at BOOST 4. From the reset value 0 the residual ISI pulls the coarse sweep's tap up, and at that tap every higher boost over-equalises and loses. On the 1 m channel the adaptation then ends on a lower boost with a larger tap than from 4 at every corner, and the eye is narrower, by far the most at tt and ff. At tt, for example, it ends on boost 0 and tap 8 where a start at 4 finds boost 2 and tap 0, and the noise-free margin on the model falls from 173.6 to 140.1 mV (`rx_ctrl` in Icarus on the corner's link model, BOOST left at 0).

While the adaptation runs it drives `boost` and `tap` from its own working codes. A host write to BOOST or TAP is stored but does not reach the pins, and the codes found replace it at the end. Once the adaptation has ended, a host write to BOOST or TAP overrides the codes found and reaches the pins, while ADAPT_CODES keeps them. The margin scan's EDGE registers, SCAN_DONE and SCAN_INVALID hold the adaptation's last scan until the host starts one.

## Margin scan

The scan finds four edges in the order ONE_UPPER, ONE_LOWER, ZERO_UPPER, ZERO_LOWER, each starting at MON_ZERO. It compares `word_mon[i]` with `word[2i]` only on samples whose data bit and previous bit match the edge's class. The previous bit of `word[2i]` is `word[2i−1]`, and for `word[0]` it is `word[15]` of the word before. After every write of `mon_code` or `h1sign` 32 cycles are discarded, then SCAN_SAMPLES / 8 cycles are compared. The edge is the first code with any disagreement. An edge at code 0 or 127, or a search that reaches either without a disagreement, reads as that code with NOT_FOUND set.

The monitor has two ranges. At ×1 it spans about ±160 mV in 2.52 mV steps, and at ×2 about ±320 mV in 5.04 mV steps. The block figures give each range's threshold table and the scale of its ±h1 copy at each corner. The scan starts at ×1 from MON_ZERO. When an edge reaches code 0 or 127 there, the scan drops the edges it has and starts again from ONE_UPPER at ×2, from MON_ZERO_X2, with SCAN_RANGE set. All four edges of a scan are therefore codes of the one range SCAN_RANGE names, and an edge at 0 or 127 with NOT_FOUND set means the eye reaches past ×2 as well. For example, with MON_ZERO_X2 at 64, an eye of 250 mV a side reads ONE_UPPER near 114 and ONE_LOWER near 14 with SCAN_RANGE 1, while an eye of 100 mV a side stays at ×1.

We restart the whole scan rather than only the edge that ran out, so that the host can take differences of codes, such as between the previous-bit-1 and previous-bit-0 eyes, without converting each edge from its own range. A scan that switches costs at most three extra searches at ×1, and the finer ×1 steps are kept for every eye they reach.

With SCAN_FORCE set the scan runs in RANGE only and never switches, so at ×1 an edge past the range reads NOT_FOUND as before, and at ×2 a narrow eye is read in the coarser steps.

The scan compares the monitor with the data, so its edges mean nothing when the data is wrong. SCAN_INVALID is set when the scan counts in any cycle with PRBS_LOCK at 0 (all-zero data, for example, runs off the ×1 range at its first edge and reads edges 127, 0, 127 and 39 at ×2) and when all four edges end with NOT_FOUND set, as with an eye wider than the monitor's reach at ×2 or at a forced ×1. The host should then discard the edges.

## PRBS7 checker

The checker predicts each bit of `word`, oldest first, as the XOR of the bits six and seven before it (x^7 + x^6 + 1), so it synchronises itself to any phase. A bit that does not match, or that makes a run of more than seven equal bits, is an error, so stuck data never locks. The checker locks after 16 words in a row without an error and loses lock after 4 words in a row with errors. PRBS_ERRORS counts the errors of every word, locked or not, so it also grows during calibration, when the data is not PRBS. The host clears it once the lane is locked and reads it after the run (for example, all-zero data in mission leaves PRBS_LOCK at 0 and raises PRBS_ERRORS by at least one a word).
