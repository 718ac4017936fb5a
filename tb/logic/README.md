# Logic bench

## 1. Design

The logic bench runs the Verilated `sescan_logic` closed around the model's lane (`sescan::Lane`) on the hand-made lane of `tests/cases/logic/lane.param`, and judges the logic through its registers and its pins. The loop is closed in the bench with the frame timing of `sescan::Link`, in which frame f is sampled with the pins that the logic drove after clk200 edge f − 1, and edge f captures the word of frame f − 1. Closing it in the bench lets a case alter the controls that the lane sees on chosen frames while the logic's pins stay as they are. Every run starts from reset with fixed seeds and is limited by counts of cycles.

The hand-made lane has a single-bit response of 120 ps erf edges, 300 mV and a 15 %, 400 ps tail, an interpolator table with ±3° of sine INL a quadrant, 1.5 mV rms of noise and a trim step of 1.2 mV. The untrimmed thresholds of d0, d1, e0, e1 and s are 18, −22, 9, −46 and 27 mV, so e1 needs trim code 38, which drives thermometer lines 4 and 5.

## 2. Running

The bench is built and run, followed by the logic's reset test, as follows.

```
tb/logic/run.sh
```

The script configures `tb/logic` into `build/logic`, which adds the model's project from `model/` with the logic from `rtl/`, builds with `make -j2`, runs the bench and then `tb/reset/run.sh`. The checks go to stderr and the figures to stdout. A bench that does not build or does not run to its end prints no figure and exits non-zero. The figures are listed in the following table.

| Figure | Meaning |
|---|---|
| failures | failed checks over all cases |
| cases | cases run |
| reset_unknown_outputs | output bits of the logic that are X or Z after reset (Icarus) |

The bench alone prints one line a check, one line a case with its checks and failures, and then `failures = N` and `cases = N`. It exits non-zero only when it cannot run to its end.

## 3. Cases

The cases and the rules that they check are listed in the following table.

| Case | Stimulus | Checks |
|---|---|---|
| closure | `sescan::Link` and the bench's loop side by side | The pins and the sequencer phase agree on every frame through bring-up and 4,096 words of RUN, so the bench's loop keeps the model's timing. |
| bring_up | PRBS7 and PRBS31 lanes from reset | Phases 1, 2 and 4 in order, and STATUS in RUN, locked, without fail cause. Every trim register equals the decoded lines and cancels its slicer's threshold within 1.5 steps. For each pattern the checker is in sync and counts no error and 16 bits a word over 16,384 words, with lock held. PRBS31 data is not taken for PRBS7, and 1 to 32 errors are counted with the CTLE off for 4 frames. |
| cal_fail | d1 threshold of 106.8 mV, beyond the trim range | Phases 1 and 5, the cal_fail pin and bit, fail cause 2 and fail slicer 1 in STATUS, d1 trim at −63 and the other slicers trimmed. The logic stays in FAIL, unlocked, with the CDR code held over 4,096 words. |
| phase_step | two identical lanes whose clocks move 8 codes before and after the logic's code from the first frame of a word | The CDR codes part, in the right direction, at most 2 word clocks (20 ns) after the last bit of the first stepped word. Each loop follows its step within 2 codes and locks again. |
| frequency_scan | +200 and −200 ppm, time scans at offsets 4 and 28 over 512 words | The integral path's mean has the offset's sign and lies within 50 % of 0.1024 code a word. On every frame the scan code equals the CDR code plus the offset and scan_sel follows the deserialiser's rule, while the CDR code moves at least 80 % of the offset's drift. Transitions are 40 % to 60 % of the bits, at most 5 % (offset 4) or at least 95 % (offset 28) of them are seen at the later bit, counts C and D are zero and the excursion registers lie within 3 codes of the pins. |
| lock_loss | every slicer reads zero (CTLE off, trims +63, DAC 127), then the input returns | Lock is lost within 2,048 words and PRBS sync with it, lock is regained within 8,192 words, no error follows over 4,096 words and the sequencer stays in RUN. |
| lock_timeout | every slicer reads zero whenever the CTLE is on, from reset, then the input returns and START is written | Phases 1, 2 and 5, fail cause 3 without cal_fail, and 4,096 to 4,128 words in LOCK for the default time-out of 256 × 16 words. After START the lane comes up to RUN, locked, with the fail cause cleared. |
| noise_only | the lane sees the CTLE off from reset, so calibration runs as usual and LOCK sees slicer noise alone at the calibrated trims; a second trial moves every threshold 2 trim steps up after calibration | Lock is never declared, phases 1, 2 and 5, fail cause 3 without cal_fail and with LOCK_NOISE, and 4,096 to 4,128 words in LOCK. The last window's LOCK_EARLY and LOCK_LATE pass the balance test alone, so only the edge test refuses the noise. The bench counts the disagreements and votes from the lane's words. |
| signal_lost | PRBS7 in RUN, then the CTLE off at the lane from 4 points spread over a lock window, for 48 windows each, then back | The bench's own count gives no more disagreements than one eighth of the votes while locked. Each loss drops lock within 3 windows and 4 words (772 words), lock stays dropped through the noise with the sequencer in RUN, LOCK_NOISE set and CDR_FREQUENCY at 0, and lock returns within 8,192 words. No PRBS error follows over 4,096 words. |
| amplitude_scan | amplitude counts of 256 words at DAC codes 127, 64 and 0 | Ones and zeros add up to the bits counted and each is 40 % to 60 % of them. At code 127 every one reads as zero, at code 0 every zero reads as one, and at code 64 the scan slicer agrees with d0. |
| scan_waits | amplitude counts at DAC codes 72 and 56 with the default settle, and one count with a settle of 0 | dac_code holds through each count. The first counted sample comes at least 4 word clocks (40 ns) after each dac_code change, and at least 50 ns after scan_en rises with a settle of 0, which runs as the floor of 4. |
| scan_timeout | +200 ppm, PRBS7, a scan count with a time-out of 128 words after a long stay in SCAN | The stay alone never times out. The count ends within 132 words of START with SCAN_DONE, SCAN_ERROR and TIMEOUT set, the sequencer back in RUN with scan_en low and the loop running, and no PRBS error through the stay, the count and 2,048 words after it. The next START clears the cause. |
| settle_floor | amplitude counts with settle 0 and settle 4 | Settle 0 gives the counts of settle 4 and sets SETTLE_FLOOR, and the first counted sample comes at least 40 ns after the DAC code changes. |
| start_outside | START written in RUN | START is ignored, SCAN_DONE, SCAN_ERROR and START_OUTSIDE are set at once and the lane is untouched; the next START in SCAN clears them. Leaving SCAN clears SCAN_DONE. |
| window_shortened | WINDOW written shorter during a 4,096-word count | The count ends after the window latched at START, not at the timer's wrap. |
| park_code | CDR codes 8 and 56 loaded with HOLD in one CDR_CODE write | Each code reads back exactly and stays, with no frame off. |
| scan_histogram | time scans in RUN with the loop tracking | The seven SCAN_BIN registers add up to the words counted and lie within 2 words of the bench's own binning of the CDR codes on the logic's pins. |

In scan_waits the first counted sample is found by taking the DAC as unsettled from the event on the pins. On those frames the lane sees DAC code 127 or 0, so the scan slicer reads all zeros or all ones, and the shortest span that changes the counts is searched by bisection. Both codes are tried, so a frame whose d0 bits are all ones or all zeros is still seen. The disturbance reaches neither the CDR nor the data, so the lane's path is the same in every run, which the case also checks.

## 4. Fault

`tests/faults/logic_trim_thermometer.patch` takes trim enable line 4 from magnitude bit 4 alone instead of the OR of the two upper bits. The search then leaves e1 at code 48 with 11.6 mV of residual offset, and the bench reports six failures: bring_up.trims_cancel_offsets, cal_fail.others_trimmed and four checks of the offset trial of noise_only. With e1 that far from the other slicers and the common offset of 2 steps, noise gives 0.105 disagreements a vote, below the edge test's one eighth, and lock is declared after 516 words in LOCK.
