// rx_pkg — constants shared by the logic of the akitap lane: the sequencer's state codes (as read in
// STATUS.state and STATUS.fail_state), the register block's identity word and the calibration steps.
// The numbers are the ones of the logic page ("Sequencer") and the register map; nothing here is a choice.
package rx_pkg;

  // Sequencer states, STATUS.state [3:0].
  localparam logic [3:0] ST_IDLE      = 4'd0;
  localparam logic [3:0] ST_REQ_IDLE1 = 4'd1;
  localparam logic [3:0] ST_CAL1      = 4'd2;
  localparam logic [3:0] ST_REQ_PRBS1 = 4'd3;
  localparam logic [3:0] ST_ADAPT1    = 4'd4;
  localparam logic [3:0] ST_REQ_IDLE2 = 4'd5;
  localparam logic [3:0] ST_CAL2      = 4'd6;
  localparam logic [3:0] ST_REQ_PRBS2 = 4'd7;
  localparam logic [3:0] ST_ADAPT2    = 4'd8;
  localparam logic [3:0] ST_CHECK     = 4'd9;
  localparam logic [3:0] ST_READY     = 4'd10;
  localparam logic [3:0] ST_SAFE      = 4'd15;

  // Register block: ID reads "AKT" and version 1.
  localparam logic [31:0] REG_ID = 32'h414B_5401;

  // Offset calibration steps, in the order they run: the path-offset DAC, the five trims, then the five
  // threshold offsets (the slicers in the trims' order).
  localparam logic [3:0] CAL_PATH = 4'd0;
  localparam logic [3:0] CAL_ER   = 4'd1;
  localparam logic [3:0] CAL_EP   = 4'd2;
  localparam logic [3:0] CAL_EM   = 4'd3;
  localparam logic [3:0] CAL_OP   = 4'd4;
  localparam logic [3:0] CAL_OM   = 4'd5;
  localparam logic [3:0] CAL_TER  = 4'd6;
  localparam logic [3:0] CAL_TEP  = 4'd7;
  localparam logic [3:0] CAL_TEM  = 4'd8;
  localparam logic [3:0] CAL_TOP  = 4'd9;
  localparam logic [3:0] CAL_TOM  = 4'd10;

endpackage
