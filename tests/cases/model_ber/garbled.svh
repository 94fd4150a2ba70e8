// ------------------------------------------------------------------
// sample130.svh  model record case: a garbled capacitance
// ------------------------------------------------------------------
`define FSKD_PARAMS .VDD(1.2), .VOS(0), .T_RISE(1), .T_FALL(1), .IREF(4), .VREF(0.4), .C10(1.2x), .C5(2.4), .T_SET(0.5), .T_START10(0), .T_START5(0), .T_COMP10(9.5), .T_COMP5(9.5), .T_LATCH(0), .T_CLEAR(3), .T_CQ(0.3)
