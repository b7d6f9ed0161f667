# akitap — the logic: what it does, bit for bit

The SystemVerilog under `rtl/` trains the lane: it calibrates the offsets, adapts h1, h2, dLev and the CTLE
code by sign-sign LMS, checks PRBS7 and runs the sequence of the plan (architecture, "Logic"; design review
DR3, DR4, DR8, DR9, DR13, DR15, DR18; the second review's cases 1, 3 and 4). This page is the contract that the RTL,
the model's adaptation core (`model/adapt.py`) and the logic bench (`tb/`) share. The registers are in
`doc/registers.md`.

## Clocks and reset
- `ck2g`: the even divider's word clock from the lane (2 GHz at 16 Gb/s). The demux outputs change 0–100 ps
  after ck2g falls; the logic samples them on ck2g rising (the odd word, loaded one UI earlier, is stable then).
- `rst_n`: power-on reset, active low, asserted asynchronously, released synchronously to ck2g. It is the only
  reset of the word-clock divider: nothing the logic does stops ck2g, the word clock or the lane's dividers
  (DR8). The logic has no port to the lane's dividers.
- `wclk`: the word clock, ck2g ÷ 4 (500 MHz at 16 Gb/s), made in `deser` from a 2-bit counter that only rst_n
  resets: a register of its own (deser's `wclk`) takes the counter's MSB one ck2g period late, and no logic
  reads it, so the counter and the word registers' enable never read the clock net; everything but deser's
  2 GHz capture runs on it, the register port (APB) included. The soft restart of
  the register block (CTRL) resets the sequencer, not the divider.

## Word format (`deser`)
Each ck2g rising edge captures de[3:0], do[3:0] (the top's ports are `de_i`, `do_i`, `er_i`: `do` is a keyword)
and er[3:0] (q0 the oldest bit). The eight data bits of one capture, in time order, are

    do[0] de[0] do[1] de[1] do[2] de[2] do[3] de[3]

(the odd word is one UI ahead: doc/interfaces.md, "Deserialiser"). Four captures make a word: `data[31:0]`,
data[0] the oldest bit, data[31] the newest; `err[15:0]`, err[i] the error slicer's sample of the even bit
data[2i+1] (the error slicer is on the even phase). A word is presented on wclk's rising edge and held for a
whole wclk cycle. Which capture starts a word is fixed by rst_n and never changes.

Bit values: data 1 = the slicer's input was above its threshold; err 1 = the error slicer's input was above
the error threshold. Below, d(k) ∈ {0, 1} is a data bit and d±(k) = 2·d(k) − 1 ∈ {−1, +1}.

## Codes to the lane
| port | width | format | meaning |
|---|---|---|---|
| `ctle` | 4 | unsigned 0..15 | CTLE code of both stages (15 the most peaking) |
| `h2_mag`, `h2_sgn` | 6 + 1 | sign and magnitude | h2 tap: value v = (h2_sgn ? −1 : +1)·h2_mag; the summer subtracts v·LSB·d±(k−2) (DR13: h2_sgn = 1 inverts d(k−2) in h2_ser); code 0 during a calibration and in the detector blocks of an adapt step ("Loss of signal") |
| `th_ep`, `th_em`, `th_op`, `th_om`, `th_er` | 8 each | two's complement −127..+127 (−128 is never driven) | threshold DAC codes (spice/tdac.sp: about 2.44 mV a code at the slicer input at tt, in proportion to vdd, measured at each corner): even +h1, even −h1, odd +h1, odd −h1, error slicer; outside a calibration each is the adapted code plus that slicer's threshold offset, cut to ±127 ("Threshold offsets") |
| `tr_ep`, `tr_em`, `tr_op`, `tr_om`, `tr_er` | 6 each | sign and magnitude, [5] the sign | each strongarm's own trim (t5..t0): value v = ([5] ? −1 : +1)·[4:0]; a positive value raises the slicer's threshold |
| `po` | 7 | sign and magnitude, [6] the sign | the summer's path-offset DAC (o6..o0, DR14): value v = ([6] ? −1 : +1)·[5:0]; a positive value lowers the summer's differential output (it cancels a positive offset) |
| `cal` | 1 | | rx_term shunts the pair (calibration) |

So for every offset code (trim or path) the same rule holds: **if the slicer reads 1 too often, the value goes
up.**

## The lane's latency (DR26)
A code that the logic writes at a wclk edge does not act on the word that edge presents, nor on the next: the
codes reach the lane up to half a word after the edge and the threshold DAC settles after that, while every bit of
the words around the edge was sampled well before the word reaches the logic. At 16 Gb/s (UI 62.5 ps, a word
32 UI = 2,000 ps, ck2g 8 UI):

| step | time | what gives it |
|---|---|---|
| the codes from their registers to the lane's DACs | ≤ 16 UI (1,000 ps) after the edge | flow/constraint.sdc: an output delay of half a word on every code port; the routed logic meets it at the slow corner (row flow_setup) |
| the threshold DAC, full-scale step to half an LSB | 1,171 ps at ss (920 tt, 796 ss_rlow, 669 ff) | row threshold_settle (bench/threshold.py), the CI run of f0bf614, 2026-12-21 |
| a trim step | settled within 0.5 ns (tt) | bench/unit/sa_settle.py (DR15), 2026-12-21; not measured at ss |
| the path DAC, full-scale sign step (+63 to −63 and back) to half an LSB | 117 ps at ss | a private deck of the path as bench/unit/summer_po.sp builds it (`signoff sim build/lat/lat_dev.toml po_step --corner ss`, 2026-12-22) |
| data[j] of the word that the logic takes at an edge W: its sampling instant | W − (53.5 − j) UI: data[0] 3,344 ps, data[31] 1,406 ps before W | rtl/deser.sv: the word's four captures on ck2g rising 40, 32, 24 and 16 UI before W; each holds the demux outputs of the ck2g fall 4 UI before it, whose even bits were sampled 2.5 to 8.5 UI before that fall and odd bits one UI earlier (spice/demux4.sp, "Word timing"; div4 moves ck2g 20–35 ps after its retime edge, which puts every sample that much earlier: left out, the safe side) |

So the lane's latency, from the edge that writes a code to the first sampling instant at which the slicers meet it
settled, is 16 UI + 1,171 ps = 34.74 UI (2,171 ps) at the worst corner. The design review (DR26) took the newest
bit of a word as sampled 1.28 ns (20.5 UI) before its edge; the design gives 22.5 UI (1,406 ps), and the figures
here use that (the floors below come out the same with either). Bit j of the word presented n words after the edge
(word 0 the edge's own) meets the new codes settled when 32n − 53.5 + j ≥ 34.74 (UI):

| word after the edge | bits decided with the new codes settled |
|---|---|
| 0 and 1 | none |
| 2 | data[25] … data[31] (7 of 32); bits 0 … 24 with the codes of the edge before |
| 3 and on | all 32 |

The other codes: the path code (117 ps at ss) and the trims (within 0.5 ns at tt; not run at ss) settle within
the threshold DAC's time, and h2 and the CTLE code move one code at a time in adaptation, where no word waits after
them. The first bit of word 3 is sampled 42.5 UI (2,656 ps) after the edge, 485 ps after the threshold DAC has
settled at ss: a code that took longer than 1,656 ps after the half word would need a fourth word. The half word is
counted from wclk's edge; how far wclk's own edge lags ck2g's (deser's register and its buffer) was not read from
the flow here, and those 485 ps are what it may take. At 20 Gb/s (the stretch rows: 39.42 UI) word 2
holds 3 bits of the new codes and word 3 all: the same three words.

**The floors.** A calibration test counts from its cal_wait-th word after the edge that wrote its code, and an
adaptation block uses words from its blank_words-th after the edge where th_er took the block's threshold (a step
of 2·dLev, about 58 codes at tt). Both wait out the same three words, so the register block holds **cal_wait ≥ 3**
and **blank_words ≥ 3** (a smaller value written is raised to 3; blank_words resets to 3, cal_wait to 16:
doc/registers.md). Below them a test's counted bits were decided with the code of the test before (at cal_wait 1
every one of them, at 2 data[0] … data[24] of its first counted word), and the first words of a block vote with
the other block's threshold, which moves dLev off h0 (doc/design-notes.md, "lane latency: the waits below it").

**The lanes.** The logic bench's lanes (tb/lane_model.sv, tb/lane_file.sv) and model/train.py's decide each bit
with the codes that the logic drove the latency before the bit's own sampling instant, so a word can hold bits of
two code sets: tb/lane_latency.sv logs the codes as rx_logic drives them, with the time of each change, and the
capture at each ck2g fall holds bits sampled 9.5 − b UI before it (b = 0 … 7 in time order); model/train.py does the
same by words (bit j of word n with the codes written at the edge of word n − age(j), age 3 for bits 0 … 24 and 2
for 25 … 31 at 16 Gb/s). The constant is train.py's `lane_latency_ui` (CODE_UI 16 and DAC_SETTLE_S 1,171 ps), the
same in tb/lane_latency.sv and carried to tb/lane_file.sv by the lane file's `latency_ui` line; tests/test_train.py
holds the three together and the floors in rtl/regs.sv to it. The latency lives in the lanes: model/adapt.py's core
is unchanged (its default blank_words follows the register's reset) and stays bit-exact with rtl/adapt.sv (case
adapt_bitexact).

## Adaptation core (`adapt`, and `model/adapt.py` bit for bit)
State: four counters and the schedule of the error slicer's blocks, all cleared or loaded as below.

| counter | width | code | range of the code (clamp) |
|---|---|---|---|
| `c_h1` | signed, 6 fraction bits | h1 = c_h1 >>> 6 (floor) | −127 … +127 |
| `c_dl` | signed, 6 fraction bits | dLev = c_dl >>> 6 | 0 … 127 − abs(h1) (after h1 is updated) |
| `c_h2` | signed, 6 fraction bits | h2 = c_h2 >>> 6 | −63 … +63 |
| `c_ct` | signed, 9 fraction bits | ctle = c_ct >>> 9 | 0 … 15 |

`load` (from the sequencer, at the start of a sequence) sets each counter to its reset code shifted up by its
fraction bits (fraction bits zero) and restarts the schedule. The reset codes are registers.

Inputs each word: `data[31:0]`, `err[15:0]`, `run` (the sequencer is in an adapt step), `freeze` (loss of signal),
`probe` (los_det asks for a detector pair: "Loss of signal"), `hold` (a calibration runs: `cal`), `avg` and `fin`
(from the sequencer: the codes at a step's end, below). History: `p[2:0]`, the previous word's data[31:29] (p[2] =
data[31]), updated at **every** word whatever run and freeze are, 0 after reset. With the bit before data[0] being
p[2], before it p[1], p[0]: for error sample i (k = 2i+1), d(k−1) = data[2i], d(k−2) = data[2i−1] (p[2] for i = 0),
d(k−3) = data[2i−2] (p[1] for i = 0).

The schedule (DR25): blocks of L = 2^blk_log2 words (register, 1 ≤ blk_log2 ≤ 8), sixteen blocks a cycle; `b`
(4 bits) is the block in the cycle and `wi` (8 bits) the word in the block. Blocks b = 0 and 1 are **detector
blocks**, D+ and D−, in which the error slicer sits at a fixed level and no vote is taken ("Loss of signal");
blocks b = 2 … 15 are **adaptation blocks**, b even the plan's block 0 and b odd its block 1:

    a      = b ≥ 2                        an adaptation block
    block  = b[0]                         0: error threshold h1 + dLev (current bit 1), 1: h1 − dLev (current bit 0);
                                          in a detector block 0 is D+ (+los_lvl), 1 is D− (1 − los_lvl)
    blank  = wi < blank_words             the first words of every block are not used (the threshold settles:
                                          blank_words ≥ 3, "The lane's latency")
    lvl    = 1 − block                    the current bit that an adaptation block's threshold is for

At the end of every word (a load word's included), with run_q the run of the word before (a register, 0 after
reset):

    jump    = run ∧ a ∧ (freeze ∨ probe)          an adaptation block left for a detector pair
    restart = load ∨ hold ∨ (run ≠ run_q)
    (b, wi) ← (0, 0)                              on restart or jump
            ← (b = 1 ? (run ? 2 : 0) : b + 1 mod 16, 0)   after the block's last word (wi = L − 1)
            ← (b, wi + 1)                         otherwise
    run_q   ← run

So an adapt step starts with a detector pair (D+, D−) and then runs fourteen adaptation blocks and a pair in
turn; with run = 0 (every state but ADAPT, CAL) the blocks are detector blocks only (D+, D−, D+ …); a
calibration holds the schedule at its start (b = 0, wi = 0), and the first words after it are blank. With loss
of signal or a probe an adaptation block's word jumps to a new pair at once. The pairs take 2 of every 16
blocks of an adapt step: adaptation's cost ("Loss of signal").

For each error sample i of the word:

    valid(i) = run ∧ ¬freeze ∧ ¬probe ∧ a ∧ ¬blank ∧ d(k−1) = 1 ∧ d(k) = lvl
    s(i)     = err[i] ? +1 : −1

Votes, summed over the valid samples of the word (each an integer in −16 … +16):

    V_h1 = Σ s(i)                        (h1 ← h1 + sgn(e)·d±(k−1), and d±(k−1) = +1)
    V_dl = Σ s(i)·d±(k)                  (= +Σ s in block 0, −Σ s in block 1)
    V_h2 = Σ s(i)·d±(k−2)
    V_ct = Σ s(i)·d±(k−3)

The core has two stages, each within a word at the slow corner: at the end of word n its votes are held
(registers q), and the counters take the votes held from word n − 1. So **the votes of word n act at the end of
word n + 1**. Update at the end of each word, with the held votes (those of the word before; 0 after a load), in
this order, with sh_tap (0…6, reset 0) and sh_ct (0…9, reset 1) from a register (the number of fraction bits in use
is 6 − sh_tap and 9 − sh_ct; 0 gives the plan's 6 and 9):

    c_h1 ← clamp(c_h1 + (V_h1 << sh_tap), −127·64, 127·64 + 63)
    c_h2 ← clamp(c_h2 + (V_h2 << sh_tap), −63·64, 63·64 + 63)
    c_ct ← clamp(c_ct + (V_ct << sh_ct), 0, 15·512 + 511)
    c_dl ← clamp(c_dl + (V_dl << sh_tap), 0, (127 − abs(c_h1 >>> 6))·64 + 63)      (the new c_h1)

Each clamp that cuts a value sets its sticky flag (h1, h2, ctle, dLev). With no valid sample every V is 0 and
nothing moves. The outputs of a word are the codes after its update (with the previous word's votes); the
thresholds follow from the codes:

    th_ep = +h1,  th_em = −h1,  th_op = +h1,  th_om = −h1
    th_er = a register: at the end of word n it takes the threshold of the **next** word's block (b as just
            updated): h1 + dLev (adaptation block 0) or h1 − dLev (block 1) from the codes as they stood
            before word n's update (those after word n − 1), limited to ±127; +los_lvl in D+, 1 − los_lvl in
            D− (a load restarts the schedule, so it takes +los_lvl)
    (with h1 and dLev clamped as above every threshold lies within ±127; th_er's limit cuts only after a load of
    reset codes with abs(h1) + dLev > 127, before the dLev clamp acts)

So the core's th_er lags its codes by one word; the top holds the speculative thresholds in registers that take
h1 at the end of each word ("Threshold offsets"), so the lane sees a vote of word n from word n + 3 on every
threshold (with the one-stage core and no registers: from word n + 1). The block's sign switches on the same
word as before (th_er's register takes the next word's block). The step of a vote is 1/64 of a code, so the two
words do not slow the loop's settling (these figures are from before the detector blocks, "Loss of signal"): on the tt lane of the one-stage core model/train.py settles in 4,199 words
where that core took 4,122, its means within 0.1 code; on the regenerated tt lane, at seeds 1–8, in a median of
6,430 words (6,203–6,557) where the one-stage core takes 6,470 (4,168–7,223), the codes' means averaged over the
eight seeds 0.04 (h1) to 0.14 (h2) code apart (scratch runs of model/logic_lane.train_on, 2026-12-21).

Timing (the slow corner, synthesis and OpenSTA: the design notes, "flow: adapt's update, the structures
tried"): the votes are balanced popcounts (V = 2·#agree − #valid), each sum has the width it needs, and dLev's
clamp is decided beside h1's adder (new dLev is cut when dLev's code > 0 and dLev's code + abs(h1's code) > 127).
Every adapted threshold reaches the lane from a register of the top's (below, "Threshold offsets"), so its half
word to the DAC holds only the calibration's select.

These are the core's thresholds (`rtl/adapt.sv` and `model/adapt.py`); the top adds each slicer's threshold
offset to its own before the lane sees it ("Threshold offsets").

The update and its clamps run at the end of every word but a load word, whatever run is (with no valid sample a
counter moves only if a load put it outside its clamp). A load is a word of its own: its votes and the votes held
from the word before it are dropped (the held votes go to 0, so the first word after a load moves nothing but
what a clamp cuts), and p still takes its data[31:29].

To los_det the core gives, of each word: `dcnt` (a detector block's word that is not blank), `dneg` (b[0]: its
level is D−), `dstart` (b = 0, wi = 0: a pair's first word), `dend` (b = 1, wi = L − 1: a pair's last word),
`jump`; and to the top `det` (this word is in a detector block), `det_nx` and `blk_nx` (the next word's block,
which th_er's registers take).

**The codes at a step's end.** Sign-sign LMS with a quantised code leaves each counter dithering about a code
boundary, so the code of any one word may be a whole code off the step's mean (at ss_rlow h1 dithers between 2 and
3 about a mean of 2.29, and which codes the step ends on moved the model's margin_offset by up to 3 mV: the design
notes, "adapt: the code of the step's last word"). So the codes that a step leaves are the rounded means of the
codes over its last 2^avg_log2 words without loss of signal (ADGAIN avg_log2, 0…10, reset 10: 1,024 words, the
specification's final mean). The sequencer marks those words (`avg`) and the word after a step that ended by
adapt_len (`fin`: the first word of REQ_IDLE2 or CHECK); with x each code (h1, dLev, h2, ctle) as it stands at the
start of a word (the outputs of the word before), F its counter's fraction bits (6, ctle 9) and n = avg_log2:

    a_x ← 0                               on a load, and in every word without avg
        ← a_x + x                         in an avg word without freeze (loss of signal)
        ← a_x                             in an avg word with freeze
    at fin (not a load), in place of the update:
    c_x ← (((a_x + 2^n / 2) >>> n) << F) + 2^(F−1)      the rounded mean (half up), half a code of fraction

The clamp flags hold at fin, and the votes held from the step's last word are not taken (the word after, with run =
0, has none). The mean keeps every code within its range; dLev's mean can lie one code above 127 − abs(h1's mean),
and then the next word's update cuts it to the top of its clamp and sets clamp_dl, as after a load. So CAL2 and
ADAPT2 start from ADAPT1's means (DR4's second calibration runs at the mean CTLE code) and CHECK and READY hold
ADAPT2's; the counters take half a code of fraction, so the next step's first votes move a code either way
alike. The sums are 18 bits (h1, h2), 17 (dLev) and 14 (ctle): 2^10 words of the widest code; the sequencer never
sums more than 2^avg_log2 words, and with adapt_len < 2^avg_log2 gives no fin (the codes of the step's last word
stay, as before the freeze). The logic bench checks it in every case that runs a sequence (tb/tb_logic.sv): the
last 2^avg_log2 words' codes read from the ports, adapt's sums at the step's end and its counters after.

`model/adapt.py` takes the same words (data, err, run, freeze, probe, hold, avg, fin) and returns the codes (h1,
dLev, h2, ctle), the flags and the error threshold after each word, with the same held votes, schedule and th_er
register (its `LATENCY` is 1); `Adapt.sched` gives the schedule's signals of a word. The logic bench's case
adapt_bitexact drives `rtl/adapt.sv` and `rtl/los_det.sv` (fed with the word and the core's schedule) with
model/vectors.py's files and compares every output with model/adapt.py's and model/train.py's LosDet's word by
word, the outputs read just after the edge that takes the word.

### rtl/adapt.sv's contract (moved from its header, 2026-12-22)

```

LATENCY (for benches that drive this module directly): the word presented in the wclk cycle that starts
at rising edge n (data, err, run, freeze, probe, hold, load and the configuration all taken in that cycle) is
processed at rising edge n+1; from edge n+1 until edge n+2 the outputs (h1, dl, h2, ctle, th_er, the clamp
flags, all from registers) show the model's outputs for that word: the codes after the update with the
votes of the word before it, and th_er from the codes after the word before it. Sample them just after
edge n+1. After reset the codes and flags are 0 until load; th_er is 0 until the first edge, then the
detector blocks' level (the schedule runs from reset, run = 0). avg and fin come with their word too.

Per word (k = 2i+1 is error sample i's bit; the bit before data[0] is p[2], then p[1], p[0]):
  d(k) = data[2i+1], d(k-1) = data[2i], d(k-2) = data[2i-1] (p[2] for i = 0), d(k-3) = data[2i-2] (p[1]).
  b (block in the cycle, 4 bits), wi (word in the block, 8 bits), L = 2^blk_log2; a = b >= 2 (adaptation),
  block = b[0], blank = wi < blank_words, lvl = 1 - block
  valid(i) = run & ~freeze & ~probe & a & ~blank & d(k-1) = 1 & d(k) = lvl,  s(i) = err[i] ? +1 : -1
  V_h1 = sum s, V_dl = sum s*d+-(k), V_h2 = sum s*d+-(k-2), V_ct = sum s*d+-(k-3)   (over valid samples)
at the end of word n, with the V of word n-1 (0 for the load word and the first word after it):
  c_h1 <- clamp(c_h1 + (V_h1 << sh_tap), -127*64, 127*64+63)
  c_h2 <- clamp(c_h2 + (V_h2 << sh_tap), -63*64, 63*64+63)
  c_ct <- clamp(c_ct + (V_ct << sh_ct), 0, 15*512+511)
  c_dl <- clamp(c_dl + (V_dl << sh_tap), 0, (127 - |new c_h1 >>> 6|)*64+63)
  jump = run & a & (freeze | probe);  restart = load | hold | run != run_q
  (b, wi) <- (0, 0) on restart or jump; else after the block's last word (wi = L-1) wi <- 0 and
             b <- (b == 1) ? (run ? 2 : 0) : b + 1 (mod 16); else wi <- wi + 1
  run_q <- run;  p <- data[31:29]  (every word, whatever run and freeze)
The freeze (x = h1, dl, h2, ctle, the codes before this word's update; F = 6, or 9 for ctle; n = avg_log2):
  a_x <- (avg & ~load) ? (freeze ? a_x : a_x + x) : 0
  fin (not load): c_x <- (((a_x + (2^n >> 1)) >>> n) << F) + 2^(F-1), in place of the update; flags held
  The sequencer sums at most 2^n words (n <= 10), so every sum and mean fits its width and range.
Codes: h1 = c_h1 >>> 6, dl = c_dl >>> 6, h2 = c_h2 >>> 6, ctle = c_ct >>> 9 (floor shifts).
  th_er <- the NEXT word's block's threshold (b and wi as just updated): cut127(h1 + dl) (b >= 2, even),
           cut127(h1 - dl) (b >= 2, odd), with h1, dl the codes before this update; los_lvl (b = 0);
           1 - los_lvl (b = 1). A load restarts the schedule, so it takes los_lvl.
Literal reading (contract): the update and its clamps are applied at every word that is not a load,
run or not; with no valid sample every vote is 0, so a counter only moves if it lies outside its clamp
(possible only just after a load of reset codes outside the dLev reach), and then the clamp sets its flag.
load (a word of its own: its votes and those of the word before are dropped) sets each counter to its
reset code shifted up by its fraction bits, the held votes to 0, restarts the schedule (th_er los_lvl),
and clears the four clamp flags; p and run_q are updated on that word as on every other.
To los_det, of this word: dcnt (a detector word that counts: b < 2, not blank), dneg (its level is the
lower one: b = 1), dstart (b = 0, wi = 0: a pair's counts start), dend (b = 1, wi = L-1: the verdict), jump.
```

## Loss of signal (`los_det`; DR25)
Loss of signal is found by amplitude, from the error slicer at two fixed levels in the detector blocks of the
core's schedule ("Adaptation core"); the decisions' transitions only ask for a look (the probe). So it holds on
an idle line at every code, the reset codes (h1 = h2 = 0, where each data slicer sits within a code of the idle
level and 1 mV of noise makes its decisions random) included, and a live line whose eye is closed, whose
decisions stop moving, is never read as quiet.

**Amplitude.** In D+ the error slicer's threshold is th_er = +los_lvl + o_er, in D− it is 1 − los_lvl + o_er
(LOSCFG los_lvl, reset 2; o_er its threshold offset, "Threshold offsets"). The offset is held on the side that
reads 1, so the slicer's 50 % point on an idle line lies between its codes o_er and o_er + 1, and the two levels
sit los_lvl − ½ codes either side of it, each within half a code (at the reset value 1.5 codes, 3.7 mV at
2.44 mV a code; 3 codes apart). In the detector blocks of an adapt step the h2 output is code 0 (the top forces
it, as in a calibration), so on an idle line the error slicer's input is its residual offset alone, whatever the
decisions. Outside an adapt step (IDLE, the requests, CHECK, READY, SAFE) the tap stays on, and the samples are
split by the bit the tap subtracts:

    hit(i)  = err[i] = 1 in D+,  err[i] = 0 in D−              (a counted detector word: dcnt)
    g(i)    = d(k−2) = data[2i−1]  (the previous word's data[31] for i = 0)
    n[s][g] = words of the pair at level s (D+, D−) with at least one hit in group g    (from dstart; 8 bits, saturating)
    at the pair's last word (dend):  los ← ¬ ∃g: n[D+][g] ≥ los_words ∧ n[D−][g] ≥ los_words

Within a group the tap's term is a constant, so on an idle line each group's input is one level plus noise,
which reaches at most one of two levels 3 codes apart; a live line's signal crosses both in both groups. los is
1 from reset and from a load (a new sequence), holds between verdicts and through a calibration (the schedule
waits at its start), and is a register: the freeze that adapt sees in a word is los as it stood after the word
before. Each pair needs L − blank_words ≥ los_words (at the reset values 14 ≥ 4).

**The probe.** A word is quiet when it holds fewer than `los_min` transitions within a phase (data[i] ≠
data[i−2], i = 2…31, plus data[0] ≠ the previous word's data[30] and data[1] ≠ its data[31]). Transitions between
neighbouring bits would not do: with the far end idle and h1 ≠ 0 the +h1 slicer decides 0 and the −h1 slicer 1,
so the look-ahead muxes turn an idle lane into 1010… (31 transitions a word); within a phase, idle, constant and
1010 words all give 0, and PRBS7 about 16. After `los_words` words in a row that are not quiet the probe is
armed; `los_words` quiet words in a row then raise `probe` (a register), which stops the votes of the word it is
seen in and makes the core jump to a detector pair; the jump disarms it. At adapted codes an idle line's
decisions stop moving, so the votes stop within los_words + 2 words of the far end going idle and los rises at
the pair's end; a live line whose decisions stop (a closed eye) is checked once, found live, and adapts on, and
is not probed again before its decisions move. The transitions alone never set los: at the reset codes they call
most of an idle line's words live (case los_dead_line).

**Timing of los.** Outside a step the pairs run back to back, so los follows the line within two pairs (4 L
words, 64 at the reset values). An adapt step starts with a pair, so its first 2 L + 1 words are detector words
whatever los is; on a live line los is 0 from the first verdict on. A far end that stops in a step: the probe
stops the votes after about los_words + 2 words and los rises 2 L words later (case los_freeze: 7 and 33
words); where the decisions keep moving (h1 and h2 near 0) the next periodic pair finds it, at most 16 L words
(256) later. A far end that comes back: los falls at the end of the first pair that sees it, at most two pairs
later (case los_freeze: 33 words).

**What it costs adaptation.** (The figures of this paragraph are from before the codes were frozen at their means
and sh_ct reset to 1: "Adaptation core", "The codes at a step's end", and the design notes.) Two of every sixteen
blocks of an adapt step take no vote, and each step's first
pair (33 words) does not count towards adapt_len while los is 1. The model's tt lane settles in 6,342–7,560
words at seeds 1–6 (6,203–6,557 with the transition rule alone; a cycle of eight blocks gave 5,369–11,158,
settling in the second step at four seeds of six), within the specification's 20,000 (scratch runs of
model/train.py on tb/lanes/tt.lane, 2026-12-22; the model bench's figures: the design notes, "logic: loss of
signal by amplitude").

**What it covers.** On an idle line the two levels lie 3 codes apart about the error slicer's 50 % point, each
1 to 2 codes from it; a pair reads live only when both levels are hit in los_words of their counted words in
one group. The worst chance that an idle pair reads live, over the 50 % point's place between its codes, with
all 16 samples of a word in one group and both groups counted (binomial over 14 counted words, los_words 4,
2.44 mV a code; a calculation, 2026-12-22), against the noise at the slicer:

| los_lvl | 1 mV rms | 2 mV rms | 3 mV rms |
|---|---|---|---|
| 2 (reset) | 6·10⁻¹⁶ | 1 | 1 |
| 3 | 7·10⁻⁵⁹ | 2·10⁻⁸ | 0.75 |
| 4 | below 10⁻³⁰⁰ | 8·10⁻²⁵ | 3·10⁻⁶ |

With the lane's 1 mV rms the reset level holds; a noisier lane needs a higher level, which a smaller signal then
does not cross. A live line is read live when its swing at the summer's output crosses both levels in
los_words words of each block: the model's tt pulses scaled by 0.13 (h0 6.6 mV at CTLE code 8), ss_rlow's by 0.25
and the tt pulses behind one more 2.2 GHz pole never froze in loss of signal after a step's first pair
(tests/test_train.py, SmallCursorTest; the logic bench's case los_small_cursor on the first). Not covered: a live
line whose swing plus the residual offset stays within the two levels (about ±3.7 mV), and a path offset that
appears after the first calibration larger than the signal's swing (DR4's; the second calibration removes it).

## PRBS7 checker (`prbs7_chk`; x^7 + x^6 + 1, b[n] = b[n−6] ⊕ b[n−7]), word by word
- SEEK: if the word's last seven bits (data[31:25]) are not all equal, they seed the register (the next word is
  predicted from them) and the state is ACQ; otherwise stay in SEEK (never seed from a constant run).
- ACQ: the word is compared with the register's 32 predicted bits. All equal: the run grows by 32 and the
  register moves on; once the run reaches 127 bits (four words) the state is LOCKED (a non-constant seed of
  PRBS7 always has transitions). Any bit different: back to SEEK, and the same word seeds again if its last
  seven bits are not constant.
- LOCKED: the register runs free; `bits` += 32 and `errors` += the differing bits of the word, both 32-bit
  saturating, counted only here; a word with 16 or more differing bits is counted, then drops to SEEK (and may
  seed from itself). The fourth matching word in ACQ locks (a run of 128 bits).
- `clear` zeroes bits and errors; `locked` is the state.

## Offset calibration (`offset_cal`)
Run by the sequencer with `cal` = 1, the far end idle (acknowledged) and the h2 output forced to code 0 (the
adapted h2 counter keeps its value and is restored after: second review, case 4). The CTLE code stays as it is
(DR4: the second calibration is at the adapted code). Order: path-offset DAC, then the trims of the error slicer,
even +h1, even −h1, odd +h1, odd −h1, then the threshold offsets of the same five slicers in the same order
(DR18). Every trim, threshold offset and the path code start from 0 when the calibration starts; the threshold
offsets also go to 0 when a sequence starts (the load of the reset codes), so none from an earlier run reaches
the lane before the first calibration ends.

What each step observes, and the thresholds it sets (all other thresholds 0, trims not yet found at 0; the
detector of a live line at ±det_lvl as "Calibration only on an idle line" says):

| step | observed samples a word | thresholds |
|---|---|---|
| path | each of the five in turn, as in its own step below (80 a word over a test's five sub-windows) | as in that slicer's own step |
| error | err[15:0] (16) | th_er 0; the detector: the odd pair parked at −127 (the even mux selects +h1), th_ep at ±det_lvl (the path step's error sub-window: all at 0, no detector) |
| even +h1 | the even bits data[2i+1] (16) | th_ep 0; the odd pair parked at −127 (odd decides 1, so the even mux selects +h1); in this and the next three steps th_er at ±det_lvl (the detector) |
| even −h1 | the even bits | th_em 0; the odd pair parked at +127 (odd decides 0: the mux selects −h1) |
| odd +h1 | the odd bits data[2i] (16) | th_op 0; the even pair parked at −127 |
| odd −h1 | the odd bits | th_om 0; the even pair parked at +127 |
| threshold offset of a slicer (er, ep, em, op, om) | as in that slicer's trim step | as in that slicer's trim step, but the slicer's own threshold at the code under test |

A path test pools the five slicers, each seen alone: five sub-windows (error, even +h1, even −h1, odd +h1,
odd −h1, each with its own step's parking, wait and count), and high is judged over all five. The path code so
settles at the median of the five slicers' offsets (with the path's), which one slicer beyond its trim's reach
cannot drag along; each trim then cancels the rest of its slicer's. Two other observables fail: the data bits
with every threshold at 0 come through the muxes, whose selects are the other phase's decisions, so a phase whose
two slicers' offsets differ latches or toggles over that difference (the logic bench, case cal_offsets, showed
it); and the error slicer alone would put its own offset into every other trim.

A test: set the code, wait `cal_wait` words (at least 3: the lane's latency, above; the trim's mid-point settles
within it: DR15), then count the ones over
`cal_avg` words of the observed samples; **high** = 2·ones > samples. SAR of a sign-and-magnitude value with M
magnitude bits (path M = 6, trims M = 5, threshold offsets M = 3): test the value 0; sign = high ? + : −. Then
for each magnitude bit b from M−1 down to 0: trial = mag | 2^b; test the value sign·trial; keep the bit when
high = (sign is +). A path or trim code is sign·mag (a magnitude of 0 is written with sign bit 0); a threshold
offset is held as "Threshold offsets" says. A code whose magnitude ends at 2^M − 1 sets its saturation flag
(path, er, ep, em, op, om; threshold offsets er, ep, em, op, om). Each code takes M + 1 tests; a path test is five
windows of cal_wait + cal_avg words and a trim or threshold test one, so a calibration takes 7·5 + 5·6 + 5·4 = 85
windows, 85·(cal_wait + cal_avg) words (2,720 at the reset values) when the line stays idle.

## Calibration only on an idle line (DR21)
A far end that acknowledges the idle request but keeps sending must not be calibrated on: through the shunt
about 40 % of the pad swing reaches the slicers, and the SAR would set its codes on data. The slicer under test
can't tell: at its 50 % point noise alone toggles it as much as data would. So in every window a slicer that the
window does not observe is the **detector**, held at a detection level of +det_lvl or −det_lvl codes (LOSCFG),
and its transitions within the word are counted:

| window | detector (16 samples a word) | its threshold | sign |
|---|---|---|---|
| path, sub-windows even +h1, even −h1, odd +h1, odd −h1 | the error slicer, err[15:0] | th_er | + in even +h1 and odd +h1, − in even −h1 and odd −h1 |
| path, sub-window error | none | (all at 0, as before) | |
| trims and threshold offsets of ep, em, op, om | the error slicer, err[15:0] | th_er | + in the code's tests 0, 2, 4, − in tests 1, 3, 5 |
| trim and threshold offset of er | the even bits data[2i+1] (through the +h1 mux: the odd pair parked at −127) | th_ep | as above |

Over the counted words of a window (after cal_wait, the words the SAR counts) a word is **live** when its
detector's 15 transitions within the word (s[i] ≠ s[i−1], i = 1…15) number at least los_min and at least 1; a
window is live at its sign when it holds los_words live words in a row. Two flags, live at + and live at −, are
cleared when a code starts (in the path step when each test starts); when both are set the calibration stops at
once (`live` pulse, codes held, no `done`), and the sequencer fails the step as a time-out, with its own sticky
bit STATUS[23] ("Sequencer"). The parking of the observed slicers' other phase is as before (±127), so the mux
selects the side it must and an idle line finds the same codes, test for test, as without the check; the one new
parking, the odd pair at −127 in er's steps so that the detector is the even +h1 slicer, stands 292–330 mV
(127 codes at 2.3–2.6 mV) from 0, more than six times the σ of an untrimmed path and slicer (32.5–46 mV over the
four corners: the offset bench).

Why two levels: on an idle line a detector with offset o reads o + n against ±det_lvl·LSB; a word can be live only
where its level lies within about two noise σ of o, and the two levels are 2·det_lvl codes apart (19.5 mV at the
reset det_lvl 4 and 2.44 mV a code), so at most one of them can, **whatever the offset**: trimmed or not, within
the trims' and the path's reach or beyond. On a live line both levels toggle when the signal reaches past both,
|o| + det_lvl·LSB below the eye's half-opening for every bit.

Figures (`.venv/bin/python tb/dr21_cover.py`, 2026-12-21: the logic bench's lane at CTLE code 8, 40 % through the
shunt, PRBS7, reset registers; offsets from −120 to +120 mV in 2 mV steps):

| | level ±9.76 mV, 1 mV rms | level ±9.20 mV (2.3 mV a code), 2 mV rms | the same, 3 mV rms |
|---|---|---|---|
| idle line: worst P(a + window and a − window of one code both live), over every offset | below 1e−300 | 2e−145 | 9e−59 |
| idle line, offset on one level: P(window live) there / at the other level | 1.000 / below 1e−300 | 1.000 / below 1e−300 | 1.000 / 4e−132 |
| live line: detector offsets where every window at both levels is live | −90 … +78 mV | −88 … +76 mV | −86 … +76 mV |

What it covers: a line live over two windows of one code (one of each sign) is caught wherever the detector's
offset lies in that range. A trimmed detector (the error slicer from the ep trim on, the even +h1 slicer in er's
threshold step) keeps at most 8.25 mV (the offset bench's worst residual); the untrimmed ones are the error
slicer in the path step (its own offset plus the path's residual at the code under test: at code 0 the path's
whole offset, σ 32.5 mV at tt, so a path offset past about 80 mV is caught only after the path code has moved
towards it; in the logic bench path offsets of −150, −100, +100 and +150 mV were each caught within the path
step, beyond the path DAC's reach of about ±126 mV) and the even +h1 slicer in er's trim step (its offset less
the path code's median, the slicer's own σ of about 25 mV). What it does not cover: the path step's error sub-window (one fifth of each path test,
the rest of the test is checked); a line live for less than los_words counted words of two windows of opposite
signs; a far end whose swing through the shunt stays under det_lvl·LSB plus the detector's offset; the check
needs cal_avg ≥ los_words and los_min ≤ 15 (at the reset values 16, 4 and 4). The logic bench's cases
cal_live_line (a far end that keeps sending: no READY, STATUS[23], SAFE after the retries; idling from the
first retry on: READY on clean trims; the path offset at ±100 and ±150 mV; the second idle request ignored:
SAFE naming CAL2) and cal_idle_level (an idle line with the detector's offset placed on
each level and 0.5 mV either side, then the offsets of cases cal_offsets and cal_thresholds, path to 175 mV and
slicers to ±150 mV, beyond every reach: every calibration ends, none stopped) show it.

## Threshold offsets (DR18)
After the trims each slicer is left with a residual offset of up to about one trim step (4 mV a code at tt, up
to 7 mV over the trim's first codes). The logic finds it again on the slicer's own threshold DAC, whose code is
finer (2.3–2.6 mV), and holds a signed threshold offset a slicer, `o_x` (sign and magnitude, ±7 codes), that the
top adds to that slicer's code outside a calibration:

    th_ep = cut(+h1 + o_ep)    th_em = cut(−h1 + o_em)    th_op = cut(+h1 + o_op)    th_om = cut(−h1 + o_om)
    th_er = cut(th_er of the core + o_er)                   cut(x) = x limited to −127…+127

A threshold that the cut limits sets that slicer's sticky cut flag (FLAGS, cleared by the load of a new
sequence); the lane then sees a threshold up to 7 codes short of what the adaptation and the offset ask for.
Outside a calibration the lane's thresholds come from registers of the top's. th_ep, th_em, th_op, th_om take
the lines above at the end of each word, from h1 and the offsets as they stand before the edge: the lane sees h1
a word late (the core's codes after the word before the last), as it sees th_er; model/train.py's lane follows.
th_er reaches the lane from a register (rx_logic's `er_q`) that takes, at the end of each word, the value the
line above gives just after it: cut(cut(h1 ± dLev) + o_er) of the codes before the edge with the next word's block
(adapt's `blk_nx`), in a detector block (adapt's `det_nx`) cut(+los_lvl + o_er) or cut(1 − los_lvl + o_er), or
+los_lvl at a load (where o_er goes to 0: the load restarts the schedule at D+). It reads o_er as it
stands before the edge, so the two could differ only in the word after an edge where o_er changes and cal falls
together (a calibration stopped in the error slicer's threshold-offset step); the logic bench checks, at every
word outside a calibration in every case, that th_er equals the line above (no word differed).

**The algebra.** Write slicer x's threshold, at the summer's output, as LSB·c_x + e_x: c_x its code and e_x what
is left of its offset after the path code and its trim (the review's e_x). Its threshold offset step finds where
its 50 % point sits on its own code, so LSB·o_x + e_x = q_x, the slicer's **threshold error**: a remainder of
the search, less than one code. The adaptation sets the error slicer's threshold on the signal's level after a
1 (DR3: h1 ± dLev), so with th_er = h1 ± dLev + o_er it sets LSB·h1 + q_er = h1 (the cursor) and LSB·dLev = h0. The speculative slicers then decide against

    +h1 slicer:  LSB·(h1 + o_ep) + e_ep = h1 + (q_ep − q_er)
    −h1 slicer:  LSB·(−h1 + o_em) + e_em = −h1 + (q_em + q_er)

(and likewise the odd pair): without the offsets these are h1 + (e_ep − e_er) and −h1 + (e_em + e_er), the
review's finding. So **the speculative codes are referred to the error slicer's**: each speculative slicer's own
offset is on its own code and the error slicer's on its code, through which the adapted h1 already carries −q_er;
what is left is (q_ep − q_er) on the +h1 slicers and (q_em + q_er) on the −h1 slicers, remainders of the
searches, not offsets. The same holds with any adapted h1: the offsets are found once, at code 0, and hold at
every code as far as the DAC is linear (its INL is under 0.01 LSB: the threshold bench).

**The side of the remainder.** The SAR ends on a boundary: for sign + the slicer reads 1 at +mag and 0 at
+(mag + 1); for sign − it reads 0 at −mag and 1 at −(mag + 1) (with a monotonic DAC; a magnitude of 7 is a
saturation and may not be a boundary). Holding sign·mag would put the remainder on either side by the sign, and
q_em + q_er could reach two codes. The offset is held on a fixed side instead:

| slicer | held code | the slicer at that code | q_x |
|---|---|---|---|
| er, ep, op | the largest code that reads 1: +mag (sign +), −(mag + 1) (sign −) | its threshold at or below its 50 % point | −LSB < q_x ≤ 0 |
| em, om | the smallest code that reads 0: +(mag + 1) (sign +), −mag (sign −) | at or above | 0 ≤ q_x < LSB |

cut to ±7 codes (only a saturated search reaches 8). Then q_ep − q_er and q_em + q_er both lie within (−LSB,
+LSB): **each adapted threshold is within one code of the cursor it speculates on**, whatever the trims left, as
long as no offset saturates (±7 codes is ±16 mV at 2.3 mV a code, four trim steps). Noise moves each boundary by
the spread of a 50 % point over cal_avg·16 samples (about 0.08 mV with 1 mV rms and the reset registers). A
slicer whose 50 % point lies exactly on a code may hold either neighbour: with nominal devices the offsets are 0
or ±1 codes, not all 0.

The logic bench's case cal_thresholds runs the calibration on a behavioural lane with the built DACs' steps
(threshold 2.44 mV, trim 4.05 mV, path 2.30 mV with its MSB 5 codes short: DR19) and checks every q_x, its side,
and the four adapted thresholds' errors within one code (0.4 mV of tolerance for the noise), the saturation
flags of a slicer beyond every reach, and the cut flags with reset codes at h1 = 127.

## Sequencer (`seq`)
States (STATUS.state): 0 IDLE, 1 REQ_IDLE1, 2 CAL1, 3 REQ_PRBS1, 4 ADAPT1, 5 REQ_IDLE2, 6 CAL2, 7 REQ_PRBS2,
8 ADAPT2, 9 CHECK, 10 READY, 15 SAFE.

- IDLE: codes held; on CTRL.run = 1 the adapt counters are loaded with the reset codes and REQ_IDLE1 starts.
  CTRL.run = 0 in any state returns to IDLE (codes held, cal off, requests off).
- REQ_IDLE (1, 5): `req_idle` = 1, asking the user to make the far end idle; the step ends on the user's
  acknowledgement (CTRL.ack written 1 while in this state). REQ_PRBS (3, 7): `req_prbs` = 1, the same for a far end
  sending PRBS7 (second review, case 3). An ack in any other state is ignored.
- CAL (2, 6): offset_cal runs to its end (cal = 1, h2 forced to 0). A calibration stopped on a live line
  ("Calibration only on an idle line") fails the step like a time-out and sets STATUS[23] (sticky).
- ADAPT (4, 8): adapt runs (run = 1) until `adapt_len` words without loss of signal have passed; `avg` marks its
  last 2^avg_log2 words without loss of signal (a word whose count of them before it is at least adapt_len −
  2^avg_log2) and `fin` the word after a step that ended so (adapt_len ≥ 2^avg_log2), where adapt takes the means
  ("Adaptation core", "The codes at a step's end"); a retry counts from 0 again, so the window lies within the
  last attempt. `fin` is a register taken from the next state, like `run`; `avg` is decoded from the state and
  the count of words without loss of signal against adapt_len − 2^avg_log2, itself a register (one word behind a
  write of ADCFG or ADGAIN). Adaptation is
  gated by loss of signal only, never by checker lock (second review, case 1: from a closed eye the checker can't
  lock before adaptation has opened it); loss of signal is by amplitude, so a closed eye is not a quiet line
  ("Loss of signal", DR25).
- CHECK: clears the checker's counters on its first word and judges from the second; passes when the checker is locked and has counted `check_words` words
  with at most `check_errs` errors (checker lock is required after convergence, case 1); a word counted with more
  errors fails the step at once.
- READY: codes held, `ready` = 1; the checker keeps counting. CTRL.run = 0 leaves.
- Every step but IDLE, READY and SAFE has a time-out: a count of words from its register (to_req, to_cal,
  to_adapt, to_check), counted from the step's start. A time-out (or a failed check) sets the step's sticky status
  bit and retries the step from its start (the adapt counters keep their values; a check clears its counters again),
  at most `max_retries` times for that step; one more failure goes to SAFE.
- SAFE: `failed` = 1, cal off, requests off, adaptation off, codes held, STATUS.fail_state names the step that
  failed; only CTRL.run = 0 (then 1) leaves it.
- Outputs `req_idle`, `req_prbs`, `ready`, `failed`, `los`, `locked`, `cal` are ports as well as status bits.

## Reset test (Icarus)

tb/tb_reset.sv, run by tests/test_reset_icarus.py in `make unit`: rst_n starts high, falls at 1 ps and is released
just after a falling edge of ck2g (synchronously, as the lane does); every input is driven from time 0. From the
release on, every output port of rx_logic is checked for X or Z with $isunknown 200 ps after every wclk rising edge
(and once at the release), and the run fails on the first unknown with the port's name, the time and the word.
Short register values (CALCFG, ADCFG, CHKCFG) bring a small behavioural lane of its own to READY in about 1,400
words; the bench answers req_idle and req_prbs as a far end would (it switches, then acknowledges through CTRL).
It ends with `RESULT PASS ready_word=N words=W ports=P checks=C` or `RESULT FAIL <why>`; its limit is a count of
words (+max_words=N). A copy of rtl/ with tests/faults/reset_unknown.patch (los without its reset) must fail,
naming los.

## On the model's lane (DR19)

The logic bench's case model_lane runs rx_logic from rst_n to READY on the model's own lane: tb/lane_file.sv is
model/train.py's ModelLane in SystemVerilog, read from a lane file that model/logic_lane.py writes from a
Measured (model/measure.py) at the model's eye centre. The lane takes, per CTLE code, the cursors h−2 … h60 at
that phase; the h2 tap's volts a code at each sign; the threshold DAC's volts a code; the trim's and the
path-offset DAC's measured code tables; each slicer's own offset; the path offset before and after the first
calibration; 1 mV rms of noise, one draw a bit from a seeded xorshift32; and the lane's latency (each bit with
the codes that rx_logic drove `latency_ui` before its sampling instant: "The lane's latency"). The input is
shunted while `cal` is high, and the far end sends PRBS7 or idles as the user has it (the bench obeys the requests and acknowledges
after switching). Every register keeps its reset value, as in model/train.py's SeqConfig and CalConfig.

| check (case model_lane) | tolerance | why |
|---|---|---|
| READY, checker locked | — | the whole sequence through the register port |
| mean of ctle, h1, dLev, h2 over the last 1,024 words of ADAPT2, against train.py's over its last 1,024 | 1 code | the two runs differ in their noise draws and in the words between the steps (train.py at seeds 1–6 on the tt lane: means within 0.35 code of each other); a wrong sign, bit order, table or offset moves a mean by a code or more |
| each code at READY, against train.py's mean | 2 codes | the specification's settling band; READY holds ADAPT2's rounded mean over its last 1,024 words ("The codes at a step's end"), where before the freeze a code dithered over up to three values (dLev 27…29 at tt) |
| path code, each trim, each threshold offset, against train.py's last calibration | 1 code | one SAR on the same tables; the noise may tip a test near a boundary by one code |

The committed lane tb/lanes/tt.lane comes from the model bench at tt with the detector pairs of "Loss of signal"
and the codes frozen at their means ("The codes at a step's end"; `signoff sim signoff/akitap.toml model --corner
tt -j 1`, 2026-12-22; its eye centre tau 333.23 ps, 334.65 before the freeze); its expect lines are train.py's codes
on it, which tests/test_logic_lane.py holds exactly. On it rx_logic reaches READY after 22,047 words, at ctle 13,
h1 0, dLev 28, h2 −10 (means 13.29, 0.48, 27.85, −9.61; train.py: codes 13, 0, 28, −10, means 13.39, 0.35, 28.07,
−9.81, settled after 2,983 words: the means 0.10, 0.13, 0.22 and 0.20 code apart), with the path code and every
trim 0 and threshold offsets er −1, ep −1, em 0, op −1, om 0, as train.py's (`tb/run_logic.py`, LOGIC_JOBS=2,
2026-12-22: 20 cases, 0 failures). Beside it, tb/lanes/ss_rlow.lane (the model bench at ss_rlow, the same
command and date: tau 332.72 ps) and tb/lanes/tt_pole2g2.lane (model/lane_variants.py: the tt run folder's pulses behind
one more 2.2 GHz pole, at their first phase, 354.88 ps; no expect lines) carry the small-cursor cases of "Loss
of signal". The plot doc/plots/logic_lane_tt.png (the two trainings word by word, from the case run
with +trace=FILE) is of the lane before (tau 332.81 ps, the one-stage core) and was not made again. The case
cal_offsets takes that file's trim table (the tt resistor trim: 0.88 mV at code 0, 1.66 to 4.30 mV a step) and a path DAC whose MSB is
5 codes short, and bounds each residual by the table's largest step plus three noise sigmas.

The lane bench (bench/lane.py) takes its codes from rx_logic on the model's lane at its corner, through the same
case, built at -O0 in its run folder (68.0 CPU-s, the build included, at tt); model/train.py's codes are printed
beside them. The lane takes the threshold offsets on its threshold ports, the trims and the path code on its
trim and path ports (nominal devices calibrate to 0 at tt). On the lane files of the
lane bench's other decks (ss, ss_rlow, ff, tt at 20 Gb/s, ss with the wires doubled: the model bench on a private
configuration, `signoff sim build/hI/hI_mc.toml model --corner C`, 2026-12-21) the case passed too with the
one-stage core, every trim and the path code 0, READY after 22,009 words (not run again with the two-stage core:
the lane bench's CI run does so at each corner):

| deck | rx_logic at READY: CTLE, h1, dLev, h2 | its means | train.py's codes; means |
|---|---|---|---|
| ss | 10, 3, 24, −8 | 9.18, 3.31, 24.01, −7.26 | 9, 4, 24, −7; 9.09, 3.37, 23.95, −7.26 |
| ss_rlow | 14, 3, 19, −5 | 14.22, 2.48, 19.35, −5.41 | 14, 3, 20, −5; 14.00, 2.49, 19.25, −5.39 |
| ff | 15, −1, 25, −5 | 15.00, −0.85, 24.29, −5.18 | 15, −1, 25, −5; 15.00, −0.67, 24.27, −5.32 |
| tt, 20 Gb/s | 9, 5, 20, −5 | 8.75, 5.45, 18.83, −4.53 | 9, 5, 19, −5; 8.93, 5.51, 19.00, −4.80 |
| ss, wires doubled | 9, 3, 24, −8 | 9.23, 3.35, 24.07, −7.44 | 9, 4, 24, −7; 9.07, 3.45, 23.94, −7.32 |
