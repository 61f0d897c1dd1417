// =============================================================================
// model_record.sv  Interval record of the real-number model
// =============================================================================

`timescale 1ps/1fs

module model_record;

  // ===========================================================================
  // Timing
  // ===========================================================================
  localparam real ARM_PS     = 1000.0;
  localparam real READ_PS    = 2000.0;
  localparam real RESET_PS   = 5000.0;
  localparam real DONE_LIMIT = 100000.0;
  localparam real PG_LIMIT   = 200000.0;

  logic        pd = 1'b1;
  logic        arm_start = 1'b0;
  logic        arm_stop = 1'b0;
  logic        start = 1'b0;
  logic        stop = 1'b0;
  wire  [63:0] thermo;
  wire         done;
  wire         pg;
  wire         seen;

  pirvel_afe_model dut (
    .pd        (pd),
    .arm_start (arm_start),
    .arm_stop  (arm_stop),
    .start     (start),
    .stop      (stop),
    .thermo    (thermo),
    .done      (done),
    .pg        (pg),
    .seen      (seen)
  );

  // ===========================================================================
  // Conversions
  // ===========================================================================
  string  interval_file;
  string  code_file;
  integer source;
  integer sink;
  real    interval;
  integer code;
  logic   clean;

  // A thermometer has no one above a zero, and its bits are all known.
  function automatic logic thermometer(input logic [63:0] bits);
    thermometer = 1'b1;
    for (int index = 1; index < 64; index++)
      if (bits[index] === 1'b1 && bits[index - 1] !== 1'b1) thermometer = 1'b0;
    if ($isunknown(bits)) thermometer = 1'b0;
  endfunction

  // DONE at a level, or a fatal error once DONE_LIMIT has passed
  task automatic await_done(input logic level);
    fork
      wait (done === level);
      begin
        #(DONE_LIMIT);
        $fatal(1, "done never went to %b for %.4f ps", level, interval);
      end
    join_any
    disable fork;
  endtask

  initial begin
    if (!$value$plusargs("intervals=%s", interval_file)) $fatal(1, "no +intervals=FILE");
    if (!$value$plusargs("codes=%s", code_file)) $fatal(1, "no +codes=FILE");
    source = $fopen(interval_file, "r");
    if (source == 0) $fatal(1, "cannot read %s", interval_file);
    sink = $fopen(code_file, "w");
    if (sink == 0) $fatal(1, "cannot write %s", code_file);

    // Power-up
    #(ARM_PS) pd = 1'b0;
    fork
      wait (pg === 1'b1);
      begin #(PG_LIMIT) $fatal(1, "pg never rose"); end
    join_any
    disable fork;
    #(ARM_PS);

    while ($fscanf(source, "%f\n", interval) == 1) begin
      arm_start = 1'b1;
      arm_stop = 1'b1;
      #(ARM_PS);

      // STOP after START for a positive interval, before it for a negative one
      if (interval >= 0.0) begin
        start = 1'b1;
        #(interval) stop = 1'b1;
      end else begin
        stop = 1'b1;
        #(-interval) start = 1'b1;
      end
      await_done(1'b1);
      #(READ_PS);

      code = $countones(thermo[62:0]);
      clean = thermometer(thermo) && done === 1'b1;
      $fdisplay(sink, "%.4f %0d %0d %0d", interval, code, thermo[63] === 1'b1, clean);

      // Re-arm in the control's order: ARM_START first, ARM_STOP a clock later
      start = 1'b0;
      stop = 1'b0;
      #(ARM_PS) arm_start = 1'b0;
      #(RESET_PS) arm_stop = 1'b0;

      // The stop line's falling edge takes 66 stop stages to clear DONE, about
      // 8 ns at slow_cold, so the next arming waits for DONE low as the
      // control does; a DONE still high would otherwise pass for the next one.
      await_done(1'b0);
      #(RESET_PS);
    end
    if (!$feof(source)) $fatal(1, "unparsed line in %s", interval_file);
    $fclose(sink);
    $finish;
  end

endmodule
