# akitap — register map

The logic's register block (`rtl/regs.sv`): APB-style, on the word clock `wclk`, 8-bit byte address, 32-bit
data, registers on 4-byte boundaries. `pready` is always 1 (no wait states). An access to an address not listed
here (or not a multiple of 4) answers `pslverr` = 1 in its access phase, reads 0 and writes nothing. A write to a
read-only register also answers `pslverr` = 1 and writes nothing. Fields not listed read 0 and ignore writes.
A read returns the register's value as it stood at the end of the transfer's setup phase: `prdata` and `pslverr`
come from registers taken on that wclk edge (the host's 40 % of a word on each side in the flow's constraints leaves
no time for the address decoder within the access phase at the slow corner).
What the fields do is in `doc/logic.md`.

| addr | name | access | reset | fields |
|---|---|---|---|---|
| 0x00 | ID | RO | 0x414B5401 | constant: "AKT", version 1 |
| 0x04 | CTRL | RW | 0 | [0] run: 1 starts the sequence from IDLE, 0 returns to IDLE (every write to CTRL writes run: acknowledge with 0x3) · [1] ack: write 1 to acknowledge a request (reads 0) · [2] clr: write 1 to clear the checker's counters (reads 0) |
| 0x08 | STATUS | RO | — | [3:0] state · [4] req_idle · [5] req_prbs · [6] ready · [7] failed · [8] los · [9] locked · [10] cal · [15:12] fail_state · [16] to_req · [17] to_cal · [18] to_adapt · [19] to_check (time-out seen, sticky until run = 0→1) · [23] cal_live (a calibration stopped on a live line, DR21; sticky until run = 0→1) · [20] any saturation flag (path, trims, threshold offsets) · [21] any clamp flag · [22] any cut flag · [27:24] retries used in the current step |
| 0x0C | FLAGS | RO | — | [0] sat_path · [1] sat_er · [2] sat_ep · [3] sat_em · [4] sat_op · [5] sat_om · [8] clamp_h1 · [9] clamp_dl · [10] clamp_h2 · [11] clamp_ct · [16] tsat_er · [17] tsat_ep · [18] tsat_em · [19] tsat_op · [20] tsat_om (a threshold offset's search ended at magnitude 7) · [24] cut_er · [25] cut_ep · [26] cut_em · [27] cut_op · [28] cut_om (the slicer's adapted code plus its threshold offset was cut to ±127) (all sticky until run = 0→1) |
| 0x10 | TO_REQ | RW | 0xFFFFFF | [23:0] words to wait for an acknowledgement |
| 0x14 | TO_CAL | RW | 0x004000 | [23:0] words a calibration may take |
| 0x18 | TO_ADAPT | RW | 0x040000 | [23:0] words an adapt step may take |
| 0x1C | TO_CHECK | RW | 0x001000 | [23:0] words a check may take |
| 0x20 | SEQCFG | RW | 0x00000002 | [3:0] max_retries (of each step) |
| 0x24 | CALCFG | RW | 0x00001010 | [7:0] cal_wait words after each code change (≥ 3: below) · [15:8] cal_avg words counted a test (≥ 1) |
| 0x28 | ADCFG | RW | 0x03402000 | [19:0] adapt_len: words without loss of signal an adapt step runs (0x02000 = 8192) · [23:20] blk_log2 (1…8; 4 = blocks of 16 words) · [27:24] blank_words (3…15: below) |
| 0x2C | ADGAIN | RW | 0x000A0100 | [2:0] sh_tap (0…6) · [11:8] sh_ct (0…9; reset 1: a CTLE vote moves c_ct by 2, 1/256 of a code) · [19:16] avg_log2 (0…10; reset 10): each adapt step leaves its codes at their rounded means over its last 2^avg_log2 words without loss of signal (below) |
| 0x30 | RSTCODES | RW | 0x00280008 | [3:0] ctle · [15:8] h1 (signed) · [23:16] dLev (0…127) · [31:24] h2 (signed, −63…63) |
| 0x34 | CODES | RO | — | the codes now: [3:0] ctle · [15:8] h1 · [23:16] dLev · [31:24] h2 (signed) |
| 0x38 | LOSCFG | RW | 0x02040404 | [5:0] los_min: transitions within a phase that make a word not quiet (the probe; and the calibration's detector) · [15:8] los_words (≥ 1): words in a row that arm and raise the probe; words with a hit that each level of a detector pair needs; the calibration's live words in a row · [22:16] det_lvl (≥ 1): the calibration's detection level, ±codes · [30:24] los_lvl (≥ 1): the detector pairs' levels, +los_lvl and 1 − los_lvl codes from the error slicer's threshold offset (DR25) |
| 0x3C | CHKCFG | RW | 0x00000040 | [23:0] check_words · [31:24] check_errs (errors allowed) |
| 0x40 | CHK_BITS | RO | — | bits counted while locked (saturating) |
| 0x44 | CHK_ERRS | RO | — | errors counted while locked (saturating) |
| 0x48 | TRIM0 | RO | — | [6:0] po · [13:8] tr_er · [21:16] tr_ep · [29:24] tr_em |
| 0x4C | TRIM1 | RO | — | [5:0] tr_op · [13:8] tr_om |
| 0x50 | THRESH | RO | — | the threshold codes as driven to the lane (the adapted code plus the threshold offset outside a calibration): [7:0] th_ep · [15:8] th_em · [23:16] th_op · [31:24] th_om (th_er is in ERRTH) |
| 0x54 | ERRTH | RO | — | [7:0] th_er |
| 0x58 | THOFS | RO | — | the threshold offsets, each sign and magnitude ([3] the sign, ±7 codes): [3:0] er · [7:4] ep · [11:8] em · [15:12] op · [19:16] om (0 from reset and from run = 0→1 until a calibration finds them) |

Out-of-range values written to a field are clamped into its range where a range is given (blk_log2, sh_tap,
sh_ct, avg_log2, cal_wait, cal_avg, blank_words, los_words, det_lvl, los_lvl, the reset codes).

**The floors of cal_wait and blank_words (DR26).** Both count the words after an edge at which the logic writes a
code (a calibration test's code; the error threshold of an adaptation block, which steps by 2·dLev), and the
lane's latency puts every bit of the edge's own word and of the next, and bits 0 … 24 of the word after that,
before the code is met settled: half a word to the DAC and the threshold DAC's full-scale settling (row
threshold_settle, 1,171 ps at ss) against bits sampled 53.5 to 22.5 UI before their word's edge (doc/logic.md,
"The lane's latency"). So each has a floor of 3 words: a write of 0, 1 or 2 is held as 3. cal_wait resets to 16
(the trim's settling, DR15, inside it) and blank_words to 3. Below the floors the logic bench's case lane_latency
fails: at cal_wait 1 or 2 its calibrations leave slicer residuals of 14 to 42 mV (its bound 6.2 mV), at
blank_words 0 or 2 dLev settles 1.4 to 1.8 codes above h0 (doc/design-notes.md, "lane latency: the waits below
it").

Loss of signal needs each detector block to count los_words words, 2^blk_log2 − blank_words ≥ los_words (at the
reset values 13 ≥ 4): with fewer no pair reads live and no adapt step ends; the register block does not enforce
it (doc/logic.md, "Loss of signal").

**The codes at a step's end (ADGAIN avg_log2).** At the end of each adapt step every code is set to the rounded
mean (half up) of its values over the step's last 2^avg_log2 words without loss of signal, with half a code of
fraction in its counter (doc/logic.md, "Adaptation core", "The codes at a step's end"): a code's dither about a
boundary then no longer decides the code that CAL2, ADAPT2, CHECK and READY run at. The reset value 10 takes
1,024 words, the specification's final mean; it needs adapt_len ≥ 2^avg_log2 (at the reset values 8,192 ≥ 1,024),
and with less the step ends without the freeze, at its last word's codes; the register block does not enforce it.
sh_ct's reset 1 doubles the CTLE's vote of the plan (sh_ct 0): with sh_ct 0 and the freeze, model/train.py on the
tt lane settled in up to 13,073 words (seeds 1–8), with sh_ct 1 in up to 6,213, and the CTLE's larger dither no
longer sets the code kept (doc/design-notes.md, "adapt: the code of the step's last word").
