# Logic

The logic in `rtl/` calibrates the oscillator, closes the loop, watches it and parks it in standby. It is synthesisable SystemVerilog with `klavet_logic` as its top.

| File | Module | Domain |
|---|---|---|
| `klavet_logic.sv` | top, reset synchronisers, crossings, settings handshake | both |
| `klavet_registers.sv` | APB register block | `ref_clk` |
| `klavet_sequencer.sv` | start-up, band search, Kvco trim, loop closing, standby | `ref_clk` |
| `klavet_lock.sv` | running count, slip and tuning-window detector | `ref_clk` |
| `klavet_divider_side.sv` | modulator, window counter, edge count, reference watchdog | `div_clk` |
| `klavet_sync.sv` | two-stage synchroniser | either |
| `klavet_modulator.sv`, `klavet_mash.sv`, `klavet_spread.sv` | MASH 1-1-1 and spread profile, unchanged | `div_clk` |

## Clock domains

`ref_clk` (150 MHz) runs the registers, the sequencer and the lock detector. `div_clk` runs the modulator, the counter of each calibration window, a free-running edge count and the reference watchdog. We time `div_clk` at 4.3 ns (ratio 8 at 3.68 GHz).

Each domain has its own reset synchroniser. `rst_n` asserts both asynchronously, and each releases on its second clock edge. The `div_clk` domain only leaves reset once the oscillator and divider run.

Every crossing is one of these:

- Single levels (`window`, the reference beat, the handshake flags, `cmp`) pass through two flip-flops.
- The divider edge count crosses as an 8-bit Gray code through two flip-flops.
- A window count is held in the `div_clk` domain, which toggles `count_done`. After the synchronised toggle the reference domain copies the count into its own register. The count stays unchanged until the next window, at least 16 cycles later.
- The modulator settings (run, spread, ratio, spread step and half period) are held in the reference domain from the moment `settings_req` toggles until `settings_ack` returns.

For timing, the paths from `count` to its copy and from the held settings to their `div_clk` register are held-data crossings and should be excluded from single-cycle checks.

`locked` and `irq` each combine a reference-domain flip-flop with the watchdog's `div_clk` flip-flop. The reference domain is frozen while the reference is missing, so the watchdog acts on the pins directly.

## Analog controls

Every control below leaves a flip-flop in the `ref_clk` domain, except `ratio`, which leaves the modulator in the `div_clk` domain.

| Signal | Direction | Function |
|---|---|---|
| `band[4:0]` | out | oscillator bank code |
| `trim[5:0]` | out | pump DAC code |
| `pump_en` | out | pump and bleed on |
| `preset_en` | out | preset drives node A with the selected tap |
| `preset_search` | out | comparator threshold half a step below the tap, high in `SEARCH` only |
| `tap[4:0]` | out | preset tap, 0 to 16 |
| `cmp` | in | vtune above the threshold, synchronised in the logic |
| `osc_en`, `div_en` | out | oscillator on, divider output released |
| `pfd_hold` | out | PFD held in reset |
| `ratio[4:0]` | out | divider ratio for the next period |

## Sequence

The sequencer runs by itself after reset, because `enable` resets to 1. The band target takes `RATIO` and `spread_en` at the end of the oscillator settling time, so registers written before then apply to that calibration.

| Step | State | Controls | Length |
|---|---|---|---|
| Bias settle | `BIAS` | oscillator off, preset off, pump off, PFD held | 3000 reference cycles (20 us) |
| Oscillator start | `START` | `osc_en`, `div_en`, preset at tap 8, divider at 12 | `settle` cycles (750, 5 us) |
| Band search | `BAND` | bank bits from the MSB, each band settles 16 cycles and is counted | 7 windows of `band_window` (2048) |
| Kvco | `KVCO` | tap 4, settle, count, then tap 12, settle, count | 2 x (`settle` + `kvco_window`) |
| Trim | `DIVIDE` | trim = round(K / difference), clamped to 1..63 | 8 cycles |
| Close | `CLOSE` | tap 8, settle, modulator released, divider stopped for 8 cycles | `settle` + about 20 cycles |
| Lock | `LOCKING`, `LOCKED` | pump on, preset off, window comparator | 4096 + 16 cycles at least |

With the default registers a calibration takes about 570 us from reset. `STATUS` reports the state as a code: `OFF` 0, `BIAS` 1, `START` 2, `BAND` 3, `KVCO` 4, `DIVIDE` 5, `CLOSE` 6, `LOCKING` 7, `LOCKED` 8, `SEARCH` 9, `PARK` 10, `STANDBY` 11, `WAKE` 12 and `FAIL` 13.

Band search compares each count, taken at the calibration ratio of 12, with the programmed ratio. With spread on it aims at the spread centre, the ratio times 0.9975. Both sides are scaled to integers (the count times 4800 against the window times the ratio times 400 or 399, in units of 2^-24). After the five bank bits the search counts the band it found and the band above, and keeps the one whose count lies nearer the target, on whichever side. A tie keeps the lower band. The band above can count below the target at this step although it counted above it in the search, because a count can be one off. When the band found recounts at or above the target, it is kept and the band above is not counted. Calibration fails with `cal_fail` when the target lies above band 31 or below band 0 at the 0.60 V tap, or when the count difference is below `floor`.

At the loop closing the divider is stopped, and on one reference edge the logic releases the divider, releases the PFD, opens the preset and enables the pump. Because `pfd_hold` leaves a flip-flop of that edge, the PFD ignores it and compares the next reference edge with the first divider edge.

Lock is declared after 4096 reference cycles with no slip and no tuning fault. Spread starts at the first lock and then follows `spread_en`. The running count of reference minus divider edges restarts when the loop closes and is never cleared after that. A slip is a change of two against the value it had at the start or at the last slip. The comparator looks at tap 16 for 64 cycles and at tap 0 for the next 64, and is read on the last cycle of each half.

A slip sets `lost_lock`, a tuning fault sets `out_of_window`, and either one drops `locked` and restarts the lock count. With `auto_recal` set, the sequencer goes back to `START` and calibrates again.

### Standby

Standby is accepted in `LOCKING` and `LOCKED`, and waits otherwise.

1. The loop stays closed while `preset_search` drops the comparator's threshold half a step below the tap, and a binary search compares vtune with taps 8, then 4 or 12, and so on, 16 cycles each. The largest tap that vtune passes is the nearest one. When the four comparisons end on tap 15, a fifth at tap 16 decides between 15 and 16.
2. `preset_search` falls, the preset takes the tap found, the pump is disabled and the PFD is held (`PARK`).
3. After 8 cycles `div_en` falls and `div_clk` stops on a whole cycle. After 8 more `osc_en` falls (`STANDBY`).
4. On exit `osc_en` rises, and after 16 cycles the divider, PFD, preset and pump are released on one reference edge as at the first closing.

The `div_clk` domain is not reset, so the modulator and spread state resume where they stopped. `preset_search` is high in `SEARCH` alone, so the lock window's checks at taps 16 and 0 keep their thresholds.

### Reference watchdog

The reference domain toggles a beat every two reference cycles. In the `div_clk` domain, 31 divider cycles without a change of the synchronised beat set `ref_lost`. That clears `locked` and raises `irq` at once. When the reference returns, the reference domain sets `lost_lock` and acknowledges, and `ref_lost` clears. A watchdog in a domain needs that domain's clock, so the loss is seen only while the divider runs.

## Ratio timing

Bits of `ratio` that change after `div_clk` edge m set the period that starts at edge m+2. They change only just after a rising edge of `div_clk` and must settle before about 0.3 ns ahead of the next one. That window is the divider's figure, and the flow must constrain the outputs to it.

## Registers

Addresses are word addresses on `paddr[5:0]`. The block answers with no wait states. An unmapped address, any write to `STATUS` or `STATUS_COUNT`, a window below 16 cycles, and a ratio or spread setting that could take the divider outside 8..16 answer `pslverr` and change nothing.

| Address | Register | Bits | Field | Reset |
|---|---|---|---|---|
| 0 | `CTRL` | 0 | `enable` | 1 |
| | | 1 | `standby` | 0 |
| | | 2 | `spread_en` | 1 |
| | | 3 | `recal`, writes 1 to calibrate again, reads 0 | 0 |
| | | 4 | `auto_recal` | 0 |
| | | 5 | `clear`, writes 1 to clear `lost_lock` and `out_of_window`, reads 0 | 0 |
| 1 | `RATIO` | 28:24 | integer part | 12 |
| | | 23:0 | fraction | 0 |
| 2 | `SPREAD` | 15:0 | step per divider cycle, fraction units | 419 |
| | | 31:16 | half period, divider cycles | 2400 |
| 3 | `CAL_K` | 19:0 | trim constant K | 21755 |
| 4 | `CAL_WINDOW` | 15:0 | band window, reference cycles | 2048 |
| | | 31:16 | Kvco window, reference cycles | 32768 |
| 5 | `CAL_FLOOR` | 15:0 | least count difference | 64 |
| | | 31:16 | settle time, reference cycles | 750 |
| 6 | `CAL_OVERRIDE` | 4:0 | band | 16 |
| | | 8 | use the band and skip band search | 0 |
| | | 21:16 | trim | 32 |
| | | 24 | use the trim and skip the Kvco measurement | 0 |
| 8 | `STATUS` | 0 | `locked` | 0 |
| | | 1 | `cal_done` | 0 |
| | | 2 | `cal_fail` | 0 |
| | | 3 | `lost_lock`, sticky | 0 |
| | | 4 | `out_of_window`, sticky | 0 |
| | | 5 | in standby | 0 |
| | | 12:8 | band | 16 |
| | | 21:16 | trim | 32 |
| | | 31:28 | sequencer state | 0 |
| 9 | `STATUS_COUNT` | 31:0 | last count difference, signed | 0 |

`irq` is `cal_fail`, `lost_lock` or `out_of_window`, or a missing reference. `cal_fail` clears when calibration starts again.

The divider range rule is kept simple and safe. A plain integer ratio with spread off may be 8 to 16. With a fraction or spread the MASH adds -3 to +4 to the integer part, so the lowest command (the ratio less step times half period with spread on) must be at least 11 and the integer part at most 12.

A change of `RATIO` or `SPREAD` while the loop runs goes to the modulator at once, without a new band search. Set `recal` after a large change.

## Verification

The reset test (`tests/rtl/logic_reset_tb.sv`) holds reset with every input at a legal level and both clocks running, then releases it. It counts every output bit that is X or Z in reset and 20 cycles after release. With `irq` left unconnected on purpose the same count gives 2.

The `logic` bench (`benches/logic.py`) closes `klavet_logic` around the loop model with the typical parameter set and runs these cases:

| Case | What is checked |
|---|---|
| `lock_3520`, `lock_3600`, `lock_3680`, spread off and on | calibration done, band nearest to the target on the model's curves, count difference within 3 counts of the curves, trim formula, lock, lock held for 3000 cycles, frequency error under 10 ppm (least-squares slope of divider against reference edges), spread running or not |
| `fail_band` | ratio 15 (4.5 GHz): `cal_fail`, `irq`, loop open, not locked |
| `fail_floor` | floor 60000: the same, with the difference below the floor |
| `standby` | tap within half a step and 5 mV of vtune at the standby write, preset holds, divider stopped, oscillator off, modulator and spread state equal across standby, PFD held throughout, PFD and divider released on the same reference edge with no stale PFD state, spread resumes, relock |
| `search_nearest` | the comparator's vtune held 2 mV above and below the midpoint next to the lock voltage, then the midpoint of taps 15 and 16, one standby each: the parked tap is the nearest and `preset_search` is low again |
| `reference_loss` | `ref_run` low for 1 us: `locked` falls and `irq` rises while the divider runs, then `lost_lock` is set |
| `rail_high` | `irq`, `out_of_window`, never locked |
| `auto_recal` | a railed loop with `auto_recal` goes back to calibration |
| `pump_open` | never locked in 60 us, `irq` or a slip |
| `registers` | each refused access answers `pslverr` and leaves the seven writable registers unchanged |

The closed-loop cases after the lock cases start from the band and trim of the 3.60 GHz spread-on calibration through `CAL_OVERRIDE`, to save run time. The bench prints `failures`, the name of each failed check, `unknown_outputs` and `cpu_s`.

`tests/test_logic.py` runs the logic alone against an ideal loop and comparator, the standby search among its cases at nine voltages. It also runs the sequencer alone (`tests/rtl/sequencer_band_tb.sv`) with the count of every window set by the testbench, for the choice between the last two bands with the band above counting below, on and above the target, nearer and farther than the band below, and tied with it. `tests/test_model_window.py` runs the testbench's `window` case, which locks the model with the typical parameter set and then holds the comparator's vtune at 0.91, 0.29, 0.89 or 0.31 V for 1000 cycles. It expects `irq` and `out_of_window` with `locked` low for the first two, and lock held without `irq` for the others.

## Results

These come from `signoff sim signoff/klavet.toml logic --corner typical` with the committed typical parameter set (model), run with `LOGIC_JOBS=1`. The bench ran 125 checks with 0 failures and 0 unknown outputs in 56.3 CPU seconds, at a machine load of about 2 on 8 cores.

| Case | Band | Trim | Count difference | Frequency error |
|---|---|---|---|---|
| 3.52 GHz, spread off | 13 | 39 | 521 | 0.03 ppm |
| 3.52 GHz, spread on | 12 | 40 | 512 | -1.26 ppm |
| 3.60 GHz, spread off | 17 | 37 | 555 | 0.00 ppm |
| 3.60 GHz, spread on | 17 | 37 | 555 | -1.33 ppm |
| 3.68 GHz, spread off | 22 | 34 | 597 | -0.03 ppm |
| 3.68 GHz, spread on | 21 | 35 | 588 | -1.31 ppm |

In the standby case vtune was 0.546 V at the standby write and 0.542 V at the end of the search, and the preset held tap 7 (0.562 V). The loop declared lock again 27.4 us after the exit, which is the lock count and not the relock time. In `search_nearest` the comparator's vtune was held at 0.6199 and 0.6159 V (midpoint 0.6180 V) and at 0.8820 and 0.8780 V (midpoint 0.8800 V), and the search parked on taps 9, 8, 16 and 15. With the watchdog counter one bit short (the planted fault, applied to a copy) the same bench reports 3 failures, all in the reference-loss case.

Yosys (`make rtl`, generic cells) gives 8632 cells for `klavet_logic`, with 914 flip-flops. 15 of them are the MASH registers that load the programmed integer on reset, which need an asynchronous load that the standard cells may not have.
