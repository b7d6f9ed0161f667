rtl/rx_pkg.sv
rtl/deser.sv
rtl/los_det.sv
rtl/prbs7_chk.sv
rtl/adapt.sv
rtl/offset_cal.sv
rtl/seq.sv
rtl/regs.sv
rtl/rx_logic.sv
