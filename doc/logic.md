# akitap — the logic: what it does, bit for bit

The SystemVerilog under `rtl/` trains the lane: it calibrates the offsets, adapts h1, h2, dLev and the CTLE
code by sign-sign LMS, checks PRBS7 and runs the sequence of the plan (architecture, "Logic"; design review
DR3, DR4, DR8, DR9, DR13, DR15; the second review's cases 1, 3 and 4). This page is the contract that the RTL,
the model's adaptation core (`model/adapt.py`) and the logic bench (`tb/`) share. The registers are in
`doc/registers.md`.

## Clocks and reset
- `ck2g`: the even divider's word clock from the lane (2 GHz at 16 Gb/s). The demux outputs change 0–100 ps
  after ck2g falls; the logic samples them on ck2g rising (the odd word, loaded one UI earlier, is stable then).
- `rst_n`: power-on reset, active low, asserted asynchronously, released synchronously to ck2g. It is the only
  reset of the word-clock divider: nothing the logic does stops ck2g, the word clock or the lane's dividers
  (DR8). The logic has no port to the lane's dividers.
- `wclk`: the word clock, ck2g ÷ 4 (500 MHz at 16 Gb/s), made in `deser` from a 2-bit counter that only rst_n
  resets; everything but deser's 2 GHz capture runs on it, the register port (APB) included. The soft restart of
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
| `h2_mag`, `h2_sgn` | 6 + 1 | sign and magnitude | h2 tap: value v = (h2_sgn ? −1 : +1)·h2_mag; the summer subtracts v·LSB·d±(k−2) (DR13: h2_sgn = 1 inverts d(k−2) in h2_ser) |
| `th_ep`, `th_em`, `th_op`, `th_om`, `th_er` | 8 each | two's complement −127..+127 (−128 is never driven) | threshold DAC codes (spice/tdac.sp: about 2.44 mV a code at the slicer input at tt, in proportion to vdd, measured at each corner): even +h1, even −h1, odd +h1, odd −h1, error slicer |
| `tr_ep`, `tr_em`, `tr_op`, `tr_om`, `tr_er` | 6 each | sign and magnitude, [5] the sign | each strongarm's own trim (t5..t0): value v = ([5] ? −1 : +1)·[4:0]; a positive value raises the slicer's threshold |
| `po` | 7 | sign and magnitude, [6] the sign | the summer's path-offset DAC (o6..o0, DR14): value v = ([6] ? −1 : +1)·[5:0]; a positive value lowers the summer's differential output (it cancels a positive offset) |
| `cal` | 1 | | rx_term shunts the pair (calibration) |

So for every offset code (trim or path) the same rule holds: **if the slicer reads 1 too often, the value goes
up.**

## Adaptation core (`adapt`, and `model/adapt.py` bit for bit)
State: four counters and a block counter, all cleared or loaded as below.

| counter | width | code | range of the code (clamp) |
|---|---|---|---|
| `c_h1` | signed, 6 fraction bits | h1 = c_h1 >>> 6 (floor) | −127 … +127 |
| `c_dl` | signed, 6 fraction bits | dLev = c_dl >>> 6 | 0 … 127 − abs(h1) (after h1 is updated) |
| `c_h2` | signed, 6 fraction bits | h2 = c_h2 >>> 6 | −63 … +63 |
| `c_ct` | signed, 9 fraction bits | ctle = c_ct >>> 9 | 0 … 15 |

`load` (from the sequencer, at the start of a sequence) sets each counter to its reset code shifted up by its
fraction bits (fraction bits zero) and the block counter to 0. The reset codes are registers.

Inputs each word: `data[31:0]`, `err[15:0]`, `run` (the sequencer is in an adapt step), `freeze` (loss of
signal). History: `p[2:0]`, the previous word's data[31:29] (p[2] = data[31]), updated at **every** word
whatever run and freeze are, 0 after reset. With the bit before data[0] being p[2], before it p[1], p[0]:
for error sample i (k = 2i+1), d(k−1) = data[2i], d(k−2) = data[2i−1] (p[2] for i = 0), d(k−3) = data[2i−2]
(p[1] for i = 0).

Block counter `w`: while run = 1 it counts words (w ← w + 1 after each word, freeze or not, wrapping at its
width of 16 bits); while run = 0 it is 0. With L = 2^blk_log2 words a block (register, 1 ≤ blk_log2 ≤ 8):

    block  = (w >> blk_log2) & 1          0: error threshold h1 + dLev (current bit 1), 1: h1 − dLev (current bit 0)
    blank  = (w & (L − 1)) < blank_words  the first words of each block are not used (the threshold settles)
    lvl    = 1 − block                    the current bit that the block's threshold is for

For each error sample i of the word:

    valid(i) = run ∧ ¬freeze ∧ ¬blank ∧ d(k−1) = 1 ∧ d(k) = lvl
    s(i)     = err[i] ? +1 : −1

Votes, summed over the valid samples of the word (each an integer in −16 … +16):

    V_h1 = Σ s(i)                        (h1 ← h1 + sgn(e)·d±(k−1), and d±(k−1) = +1)
    V_dl = Σ s(i)·d±(k)                  (= +Σ s in block 0, −Σ s in block 1)
    V_h2 = Σ s(i)·d±(k−2)
    V_ct = Σ s(i)·d±(k−3)

Update at the end of the word, in this order, with sh_tap (0…6) and sh_ct (0…9) from a register (the number of
fraction bits in use is 6 − sh_tap and 9 − sh_ct; 0 gives the plan's 6 and 9):

    c_h1 ← clamp(c_h1 + (V_h1 << sh_tap), −127·64, 127·64 + 63)
    c_h2 ← clamp(c_h2 + (V_h2 << sh_tap), −63·64, 63·64 + 63)
    c_ct ← clamp(c_ct + (V_ct << sh_ct), 0, 15·512 + 511)
    c_dl ← clamp(c_dl + (V_dl << sh_tap), 0, (127 − abs(c_h1 >>> 6))·64 + 63)      (the new c_h1)

Each clamp that cuts a value sets its sticky flag (h1, h2, ctle, dLev). With no valid sample every V is 0 and
nothing moves. The outputs of a word are the codes after its update; the thresholds follow from the codes:

    th_ep = +h1,  th_em = −h1,  th_op = +h1,  th_om = −h1
    th_er = h1 + dLev (block 0) or h1 − dLev (block 1), of the block of the **next** word
    (with h1 and dLev clamped as above every threshold lies within ±127; th_er is also limited to ±127, which
    cuts only in the one word after a load of reset codes with abs(h1) + dLev > 127, before the dLev clamp acts)

The update and its clamps run at the end of every word but a load word, whatever run is (with no valid sample a
counter moves only if a load put it outside its clamp). A load is a word of its own: its votes are dropped, and p
still takes its data[31:29].

`model/adapt.py` takes the same words (data, err, run, freeze) and returns the codes (h1, dLev, h2, ctle), the
flags and the error threshold after each word; the logic bench compares them with `rtl/adapt.sv` word by word.

## Loss of signal (`los_det`)
A word is quiet when it holds fewer than `los_min` transitions within a phase (data[i] ≠ data[i−2], i = 2…31,
plus data[0] ≠ the previous word's data[30] and data[1] ≠ its data[31]). Transitions between neighbouring bits
would not do: with the far end idle and h1 ≠ 0 the +h1 slicer decides 0 and the −h1 slicer 1, so the look-ahead
muxes turn an idle lane into 1010… (31 transitions a word); within a phase, idle, constant and 1010 words all
give 0. `los` rises after `los_words` quiet words in a row and falls after `los_words` words in a row that are not
quiet; it is 1 from reset. PRBS7 gives about 16 transitions a word; an idle or dead lane gives 0. `los` is a
register: the `freeze` that adapt sees in a word is `los` as it stood after the previous word.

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
even +h1, even −h1, odd +h1, odd −h1. Every trim starts from 0 when the calibration starts; the path code too.

What each step observes, and the thresholds it sets (all other thresholds 0, trims not yet found at 0):

| step | observed samples a word | thresholds |
|---|---|---|
| path | each of the five in turn, as in its own step below (80 a word over a test's five sub-windows) | as in that slicer's own step |
| error | err[15:0] (16) | all at 0 |
| even +h1 | the even bits data[2i+1] (16) | th_ep 0; the odd pair parked at −127 (odd decides 1, so the even mux selects +h1) |
| even −h1 | the even bits | th_em 0; the odd pair parked at +127 (odd decides 0: the mux selects −h1) |
| odd +h1 | the odd bits data[2i] (16) | th_op 0; the even pair parked at −127 |
| odd −h1 | the odd bits | th_om 0; the even pair parked at +127 |

A path test pools the five slicers, each seen alone: five sub-windows (error, even +h1, even −h1, odd +h1,
odd −h1, each with its own step's parking, wait and count), and high is judged over all five. The path code so
settles at the median of the five slicers' offsets (with the path's), which one slicer beyond its trim's reach
cannot drag along; each trim then cancels the rest of its slicer's. Two other observables fail: the data bits
with every threshold at 0 come through the muxes, whose selects are the other phase's decisions, so a phase whose
two slicers' offsets differ latches or toggles over that difference (the logic bench, case cal_offsets, showed
it); and the error slicer alone would put its own offset into every other trim.

A test: set the code, wait `cal_wait` words (the trim's mid-point settles: DR15), then count the ones over
`cal_avg` words of the observed samples; **high** = 2·ones > samples. SAR of a sign-and-magnitude value with M
magnitude bits (path M = 6, trims M = 5): test the value 0; sign = high ? + : −. Then for each magnitude bit b
from M−1 down to 0: trial = mag | 2^b; test the value sign·trial; keep the bit when high = (sign is +). The code
is sign·mag (a magnitude of 0 is written with sign bit 0). A code whose magnitude ends at 2^M − 1 sets its
saturation flag (path, er, ep, em, op, om). Each code takes M + 1 tests; a path test is five windows of
cal_wait + cal_avg words and a trim test one, so a calibration takes 7·5 + 5·6 = 65 windows, 65·(cal_wait +
cal_avg) words (2,080 at the reset values).

## Sequencer (`seq`)
States (STATUS.state): 0 IDLE, 1 REQ_IDLE1, 2 CAL1, 3 REQ_PRBS1, 4 ADAPT1, 5 REQ_IDLE2, 6 CAL2, 7 REQ_PRBS2,
8 ADAPT2, 9 CHECK, 10 READY, 15 SAFE.

- IDLE: codes held; on CTRL.run = 1 the adapt counters are loaded with the reset codes and REQ_IDLE1 starts.
  CTRL.run = 0 in any state returns to IDLE (codes held, cal off, requests off).
- REQ_IDLE (1, 5): `req_idle` = 1, asking the user to make the far end idle; the step ends on the user's
  acknowledgement (CTRL.ack written 1 while in this state). REQ_PRBS (3, 7): `req_prbs` = 1, the same for a far end
  sending PRBS7 (second review, case 3). An ack in any other state is ignored.
- CAL (2, 6): offset_cal runs to its end (cal = 1, h2 forced to 0).
- ADAPT (4, 8): adapt runs (run = 1) until `adapt_len` words without loss of signal have passed. Adaptation is
  gated by loss of signal only, never by checker lock (second review, case 1: from a closed eye the checker can't
  lock before adaptation has opened it).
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
