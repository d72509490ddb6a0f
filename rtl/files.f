retsa_pkg.sv
retsa_sync.sv
retsa_reset_sync.sv
retsa_spi.sv
retsa_regs.sv
retsa_seq.sv
retsa_measure.sv
retsa_cal.sv
retsa_ctrl.sv
