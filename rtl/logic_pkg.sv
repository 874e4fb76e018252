// Codes shared by the sequencer, the frequency acquisition and the register block.
package logic_pkg;

  typedef enum logic [2:0] {
    COMMAND_NONE       = 3'd0,
    COMMAND_CHECK_RING = 3'd1,
    COMMAND_SEARCH     = 3'd2,
    COMMAND_SET_BAND   = 3'd3,
    COMMAND_TUNE_FINE  = 3'd4,
    COMMAND_SET_FINE   = 3'd5
  } command_t;

  typedef enum logic [3:0] {
    FAILURE_NONE       = 4'd0,
    FAILURE_NO_COUNT   = 4'd1,
    FAILURE_NO_BRACKET = 4'd2,
    FAILURE_FINE_RANGE = 4'd3,
    FAILURE_STATIC     = 4'd4,
    FAILURE_TIME_OUT   = 4'd5,
    FAILURE_CLOCK      = 4'd6,
    FAILURE_NO_SIGNAL  = 4'd7,
    FAILURE_CHECKER    = 4'd8,
    FAILURE_TRACKING   = 4'd9
  } failure_t;

  typedef enum logic [3:0] {
    STATE_DISABLED   = 4'd0,
    STATE_START      = 4'd1,
    STATE_RING_CHECK = 4'd2,
    STATE_BAND       = 4'd3,
    STATE_FINE       = 4'd4,
    STATE_CDR_ON     = 4'd5,
    STATE_LOCKED     = 4'd6,
    STATE_FAILED     = 4'd7
  } sequencer_state_t;

endpackage
