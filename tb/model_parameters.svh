// Model parameters from the block benches

// The block benches write each figure as a define (params.f), and every bench instance of the
// model takes them through this list.
`define SRAM_MODEL_PARAMETERS \
    .T_SAE_NS(`SRAM_T_SAE_NS), \
    .T_SENSE_RISE_NS(`SRAM_T_SENSE_RISE_NS), \
    .T_SENSE_FALL_NS(`SRAM_T_SENSE_FALL_NS), \
    .R_OUT_RISE_KOHM(`SRAM_R_OUT_RISE_KOHM), \
    .R_OUT_FALL_KOHM(`SRAM_R_OUT_FALL_KOHM), \
    .ALPHA_MV(`SRAM_ALPHA_MV), \
    .READ_PEAK_RATIO(`SRAM_READ_PEAK_RATIO), \
    .READ_LOW_RATIO(`SRAM_READ_LOW_RATIO), \
    .DIP_MV(`SRAM_DIP_MV), \
    .T_WL_NS(`SRAM_T_WL_NS)
