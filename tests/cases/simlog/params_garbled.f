+define+SRAM_VDD=1.2
+define+SRAM_ALPHA_MV=96,31
+define+SRAM_READ_PEAK_RATIO=1.004
