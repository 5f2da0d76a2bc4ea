+define+SRAM_VDD=1.2
+define+SRAM_T_SAE_NS=1.0
+define+SRAM_T_SENSE_RISE_NS=0.2
+define+SRAM_T_SENSE_FALL_NS=0.4
+define+SRAM_R_OUT_RISE_KOHM=10
+define+SRAM_R_OUT_FALL_KOHM=30
+define+SRAM_ALPHA_MV=100
+define+SRAM_READ_PEAK_RATIO=0.95
+define+SRAM_READ_LOW_RATIO=0.25
+define+SRAM_DIP_MV=60
+define+SRAM_T_WL_NS=0.9
