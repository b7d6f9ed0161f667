# akitap

akitap is a receiver lane IP for 16 Gb/s NRZ links between accelerators on a board, on the ASAP7 predictive kit
at 0.7 V ±5 % and −40…125 °C. It takes the signal from its pads after a board trace with 16 dB of loss at 8 GHz,
equalises it with a two-stage CTLE, a direct h2 tap and a one-tap look-ahead DFE at half rate, and hands 32-bit
words at 500 MHz to its logic, which calibrates every slicer's offset, adapts the codes by sign-sign LMS and
checks PRBS7. The lane is hand-written transistor netlists (`spice/`), the logic synthesisable SystemVerilog
(`rtl/`), and a Python model (`model/`) on pulse responses measured on the transistor blocks gives the eye,
the bathtub and the adaptation. It is a pre-layout design: no analog block is drawn or extracted.

```
 far-end driver ─► channel ─► rx_term ─► ctle_stage ─► ctle_stage ─► summer ─┬─ even slice (cke) ─ strongarm +h1 ─ sr_latch ─┐
 PRBS7, 900 mVppd  16 dB at   50 Ω/leg,  code c3..c0   code c3..c0  −h2·d(k−2)│                 strongarm −h1 ─ sr_latch ─┴ sel_mux ─ hold_latch ─ qe
 into a matched    8 GHz,     0.55 to                                  ▲      ├─ odd slice (cko)  (the same)                                       ─ qo
 100 Ω load,       150 fF     the CTLE                         h2_ser ─┘      └─ error strongarm (cke, h1+dLev) ─ sr_latch ─ xq
 20 ps edges       pads                          (cke ? qo : qe) xor hs         each sel_mux's select is the other slice's held bit
 ck0 ck90 ck180 ck270 ─► clk_buf ×4 ─► cke cko ckre ckro      qe, xq ─► demux4 (ckre) ─► de[3:0], er[3:0];  qo ─► demux4 (ckro) ─► do[3:0]
 rstb ─► div4 (ckre) ─► ck2ge ─► div4 (ckro, rstb = ck2ge) ─► ck2go     bias (0.30 V / R·rscale) ─► CML tails
```

## Results

The rows of the specification as `signoff run signoff/akitap.toml` judged them in the CI run of bfff999 (`.ci/run`
on a clean clone with an empty HOME → `make test`, 2026-12-23: SIGNOFF PASS, 31 of 31 spec items, 10 of 10
planted faults caught). "From" says whether a figure is the schematic's (the transistor netlists in ngspice, no
block extracted), the model's, the logic bench's or the flow's. The lane's margin is that of nominal slicers; a
trimmed part's is the model's row margin_offset. Row offset is the worst of 150 slicers a corner (30 draws of
five). Every figure at every corner, with its run: doc/datasheet.md.

| Row | Limit | Figure, worst corner first | From | Status |
|---|---|---|---|---|
| `prbs16_tt` PRBS7 errors, 16 Gb/s, tt | ≤ 0 | 0 (tt) | schematic | met |
| `prbs16` PRBS7 errors, 16 Gb/s | ≤ 0 | 0 at tt, ss, ss_rlow, ff | schematic | met |
| `bits16` bits checked after training | ≥ 508 | 512 at every corner | schematic | met |
| `margin` sampling margin, worst slicer | ≥ 25 mV | 36.45 (ss_rlow); 46.25 ss, 49.51 ff, 54.50 tt | schematic | met |
| `agreement` model against transistors | ≤ 20 % | 1.64 (ff); 1.56 tt, 1.42 ss, 0.77 ss_rlow | model and schematic | met |
| `energy` analog energy per bit | ≤ 0.8 pJ/bit | 0.2950 (tt) | schematic | met |
| `peaking` CTLE peaking, code 15 | ≥ 11 dB | 11.51 (ss_rlow); 12.85 ss | schematic | met |
| `loop_delay` h1 loop, held, 25 mV, trims 0 and ±31 | ≤ 62.5 ps | 40.21 (ss_rlow); 39.90 ss, 28.48 tt, 21.48 ff | schematic | met |
| `offset` slicer offset after trim | ≤ 12 mV | 8.25 (ss_rlow); 6.25 tt, 6.25 ss, 3.75 ff | schematic | met |
| `trim_range` trim reach each way | ≥ 50 mV | 99 (ff); 110 tt, 127 ss, 163 ss_rlow | schematic | met |
| `channel_loss` trace loss at 8 GHz | 16.0–16.5 dB | 16.251 (tt) | schematic | met |
| `channel_pulse` pulse against IFFT of S21 | ≤ 5 % | 0.0848 (tt) | schematic | met |
| `timing_margin` at BER 1e-12, model | ≥ 0.2 UI | 0.5298 (ss); 0.5304 tt, 0.5413 ss_rlow, 0.5471 ff | model | met |
| `adaptation` words to settle, model | ≤ 20000 | 5,184 (tt); 2,853 ss_rlow, 2,391 ff, 1,130 ss | model | met |
| `logic_failures` logic bench fails | ≤ 0 | 0 (20 cases, no corner) | logic | met |
| `logic_cases` logic bench cases | ≥ 12 | 20 | logic | met |
| `flow_setup` setup slack, slow, flow | ≥ 0 ns | +0.0641 (slow; bench flow, no corner) | flow | met |
| `flow_hold` hold slack, fast, flow | ≥ 0 ns | +0.0248 (fast) | flow | met |
| `flow_drc` DRC violations, flow | ≤ 0 | 0 (9,131 cells) | flow | met |
| `prbs20_tt` (stretch) errors at 20 Gb/s, tt | ≤ 0 | 0 (tt, 20 Gb/s; margin 32.76 mV) | schematic | met |
| `margin_wire2x` (stretch) margin, wires ×2, ss | ≥ 25 mV | 42.99 (ss, wscale 2) | schematic | met |
| `loop_delay_wire2x` (stretch) h1 loop, wires ×2, ss | ≤ 62.5 ps | none: 27 of spath's 181 checks miss one UI | schematic | not measured (`signoff/pending`, loop-wire2x) |
| `timing_margin_wire2x` (stretch) model, wires ×2 | ≥ 0.2 UI | 0.5268 (ss, wscale 2) | model | met |
| `tail_headroom` (own) least CTLE tail Vds | ≥ 80 mV | 117.8 (ff); 123.2 tt, 129.5 ss_rlow, 142.1 ss | schematic | met |
| `compress_pct` (own, DR12) front-end compression, largest long run | ≤ 10 % | 1.38 (ss); 0.18 ss_rlow, −1.09 tt, −1.43 ff | schematic | met |
| `margin_offset` (own, DR18) model margin, 5 mV on each speculative threshold's worse side | ≥ 25 mV | 26.87 (ss_rlow); 36.59 ss, 37.76 ff, 44.40 tt | model | met |
| `trim_step` (own, DR19) the trim's largest step, model's table measured under the clock | ≤ 15.9 mV | 9.253 (ss_rlow); 6.723 ss, 5.701 tt, 4.936 ff | model | met |
| `threshold_error` (own, DR18) residual in the speculative thresholds after calibration | ≤ 5 mV | 3.84 (ff); 3.465 ss, 3.465 ss_rlow, 3.20 tt | schematic | met |
| `threshold_lsb` (own, DR5) threshold DAC mV a code | 2.28–2.6 mV | 2.3104 (ss_rlow); 2.3135 ss, 2.4373 tt, 2.5595 ff | schematic | met |
| `threshold_clip` (own) no code clipped within ±127 | ≥ 128 | 128 at every corner | schematic | met |
| `threshold_power` (own) threshold DAC static power, tt | ≤ 20 µW | 18.59 (tt) | schematic | met |
| `threshold_settle` (own, DR15) full-scale step to half an LSB | ≤ 2,000 ps | 1,171 (ss); 920 tt, 796 ss_rlow, 669 ff | schematic | met |
| `threshold_kick` (own) the clock's kick, averaged | ≤ 0.25 LSB | 0.0024 (ss); 0.0011 ff, 0.0007 ss_rlow, 0.0004 tt | schematic | met |
| `trim_memory_mv` (own, DR28) a trip's shift between 16 cycles of 0s and of 1s, one trim code, clocked | ≤ 0.5 mV | 0.033 (ss_rlow); 0.025 ss, 0.011 ff, 0.008 tt | schematic | met |
| `trim_reach_lane` (own) trim reach each way through rx_lane's trim ports | ≥ 50 mV | 112.23 (ff); 139.60 ss | schematic | met |

## Set-up

On a machine with `signoff`, ngspice 45, the ASAP7 kit under `$PDK_ROOT`, Verilator 5, Icarus Verilog and Yosys
with read_slang, two commands:

```
make lane    # the model, then the whole transistor lane at tt on its codes: errors, bits, margin_mv, energy_pj, agree_pct
make test    # what CI runs: the project's own tests, then the whole sign-off, the CPU ledger and signoff/pending
```

Both make a Python venv (`.venv`, `requirements.txt`) first. Other targets, the CPU ledger and the repository's
layout: doc/running.md.

## Sign-off

The project needs `signoff`, the project's sign-off tool on this machine, with the configuration
`signoff/akitap.toml` (which includes `signoff/akitap.limits.toml`, the copy of the locked specification
limits). The last line that `signoff run signoff/akitap.toml` prints is the verdict, and only
**SIGNOFF PASS** is signed off. While rows are pending the verdict is SIGNOFF OPEN: every failing item is on
`signoff/pending`. `make test` fails on SIGNOFF FAIL or SIGNOFF ERROR.

## Documents

doc/datasheet.md (every figure, interfaces and registers in short, the look-ahead and what it buys),
doc/interfaces.md (block ports and levels), doc/logic.md and doc/registers.md (the logic), doc/running.md (make
targets, how the lane's codes are chosen, the CPU ledger, the repository), doc/design-notes.md (what failed and
what was tried), doc/review.md (the design reviews' items), `signoff/pending` (what is open).
