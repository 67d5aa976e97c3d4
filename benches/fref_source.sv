// Bench reference source that places its tracked edges from the first realigned FDIV edge.
`timescale 1fs / 1fs
module fref_source (
  input  logic [1:0] pins,   // fdiv fref at the TDC pins, msb first
  output logic [0:0] drive   // to the kit inverters that drive FREF
);

  localparam int unsigned MaxEdges = 64;

  longint fixed_rise [MaxEdges];
  longint fixed_width [MaxEdges];
  int     fixed_count;
  longint window_open, window_close;
  longint period, shift;
  int     tracked_count;

  longint source_edge, driver_delay, realigned, base;
  int     file, fields;

  // SCHEDULE
  // Times are integer femtoseconds, written by the loop bench into its run folder.
  initial begin
    drive        = 1'b0;
    source_edge  = 0;
    driver_delay = 0;
    realigned    = -1;
    base         = -1;
    file = $fopen("fref_source.txt", "r");
    if (file == 0) $fatal(1, "fref_source: fref_source.txt missing");
    fields = $fscanf(file, "%d", fixed_count);
    if (fields != 1 || fixed_count < 1 || fixed_count > MaxEdges) $fatal(1, "fref_source: bad edge count");
    for (int index = 0; index < fixed_count; index++) begin
      fields = $fscanf(file, "%d %d", fixed_rise[index], fixed_width[index]);
      if (fields != 2) $fatal(1, "fref_source: bad fixed edge");
    end
    fields = $fscanf(file, "%d %d %d %d %d", window_open, window_close, period, shift, tracked_count);
    if (fields != 5) $fatal(1, "fref_source: bad tracking line");
    $fclose(file);
  end

  // FIXED EDGES
  initial begin
    #1;
    for (int index = 0; index < fixed_count; index++) begin
      #(fixed_rise[index] - $time);
      drive       = 1'b1;
      source_edge = $time;
      #(fixed_width[index]);
      drive = 1'b0;
    end
  end

  // DRIVER DELAY
  // Measured on every edge before the tracked ones, from the source edge to FREF at the pin.
  always @(posedge pins[0]) begin
    if (base < 0) driver_delay = $time - source_edge;
  end

  // TRACKED EDGES
  // The tracked edges count from the FDIV edge after the first realigned one, because the
  // first edge out of a preset can sit off the divider's steady train.
  always @(posedge pins[1]) begin
    if (realigned >= 0 && base < 0) begin
      base = $time;
      $display("fref_source: realigned fdiv at %0d fs, next at %0d fs, driver delay %0d fs", realigned, base,
               driver_delay);
      for (int count = 1; count <= tracked_count; count++) begin
        #(base + count * period + shift - driver_delay - $time);
        drive = 1'b1;
        #(period / 2);
        drive = 1'b0;
      end
    end
    if (realigned < 0 && $time >= window_open && $time <= window_close) realigned = $time;
  end

endmodule
