akitap channel: the board trace alone, insertion loss and single-bit pulse
* The specification, "Channel": the trace alone, insertion loss at 8 GHz of 16.0-16.5 dB, and its transient
* pulse within 5 % of the inverse FFT of its S21. Each leg is driven from 50 ohm and loaded by 50 ohm; the
* terminations are the S-parameter reference, fixed like the board (no {rscale}: no corner bears on them).
*
* ac   : S21 = 2*Vout/Vsource (differential), written on a 10 MHz linear grid from 0 to 100 GHz (6.25x the
*        16 Gb/s bit rate) to s21.dat; prints loss_db = -20*log10|S21(8 GHz)|.
* tran : one bit of the far-end driver: each leg a Thevenin source of +-450 mV about its common mode behind
*        50 ohm (900 mVppd into a matched load), 20 ps linear edges, 50 % width one UI = 62.5 ps; 1 ps steps
*        as in the lane. Source and far-end differential voltages to pulse.dat.
* bench/channel_post.py then compares the transient with the inverse FFT of S21 times the source spectrum.

.include bench/channel_trace.sp

.param ui   = {1n/gbps} $ one UI: 62.5 ps at 16 Gb/s (gbps comes from signoff)
.param tedg = 20p     $ far-end driver edge, linear
.param t0   = 20p     $ start of the pulse's rising edge
.param vcmd = 0       $ driver common mode: the trace is linear and the board is AC-coupled, so 0 V
.param vbit = 0.45    $ Thevenin amplitude a leg: +-450 mV

* Sources: ac 0.5/-0.5 (1 V differential) for S21; the pulse for tran.
Vsp sp 0 dc {vcmd} ac 0.5 0   pwl(0 {vcmd} {t0} {vcmd} {t0+tedg} {vcmd+vbit} {t0+ui} {vcmd+vbit} {t0+ui+tedg} {vcmd})
Vsn sn 0 dc {vcmd} ac 0.5 180 pwl(0 {vcmd} {t0} {vcmd} {t0+tedg} {vcmd-vbit} {t0+ui} {vcmd-vbit} {t0+ui+tedg} {vcmd})
Rsp sp  inp  50       $ driver source resistance a leg (reference impedance)
Rsn sn  inn  50
Xtr inp inn outp outn trace
Rlp outp 0   50       $ load a leg (reference impedance)
Rln outn 0   50

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
ac lin 10001 0 100G
rusage time
let s21 = 2*(v(outp)-v(outn))/(v(sp)-v(sn))
let s21_re = real(s21)
let s21_im = imag(s21)
let il_db = -db(s21)
meas ac loss_db find il_db at=8G
wrdata s21.dat s21_re s21_im
* reset: ngspice's "Total analysis time" then counts this analysis alone (bench/cpu_ledger.py adds them)
reset
tran 0.25p 3n 0 1p
let vin_d  = v(sp)-v(sn)
let vout_d = v(outp)-v(outn)
wrdata pulse.dat vin_d vout_d
rusage time
.endc
.end
