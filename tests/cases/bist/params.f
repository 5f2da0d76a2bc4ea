// Block figures of the bist bench at tt in the clean-clone CI run of commit 2202482
+define+SRAM_VDD=1.2
+define+SRAM_T_SAE_NS=2.0326
+define+SRAM_T_SENSE_RISE_NS=0.446321
+define+SRAM_T_SENSE_FALL_NS=0.491233
+define+SRAM_R_OUT_RISE_KOHM=1.59747
+define+SRAM_R_OUT_FALL_KOHM=1.93376
+define+SRAM_ALPHA_MV=97.471
+define+SRAM_READ_PEAK_RATIO=0.996848
+define+SRAM_READ_LOW_RATIO=0.203882
+define+SRAM_DIP_MV=69.8598
+define+SRAM_T_WL_NS=1.2322
