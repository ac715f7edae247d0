rtl/deser.sv rtl/offset_cal.sv rtl/adapt.sv rtl/prbs_check.sv rtl/regs.sv rtl/train_seq.sv rtl/falrake_logic.sv
