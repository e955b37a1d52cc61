`timescale 1ps/1fs

// The search module alone against a track flop that reads at random at every edge, so that a
// reading taken from any sample but the one that ends the gap disagrees half the time.
module tb_trim;
  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              late = 1'b0;
  logic              start = 1'b0;
  logic              abort = 1'b0;
  logic [5:0]        start_code = '0;
  logic signed [3:0] target = 4'sd1;
  wire  [5:0]        code;
  wire               skip;
  wire               done;
  wire               at_end;

  talring_trim dut (
    .clk(clk), .rst_n(rst_n), .late(late), .start(start), .abort(abort), .start_code(start_code),
    .target(target), .code(code), .skip(skip), .done(done), .at_end(at_end)
  );

  always #2000 clk = !clk;

  integer seed = 7;
  integer readings = 0;
  integer wrong_sample = 0;
  integer wrong_gap = 0;
  integer wrong_step = 0;
  integer searches = 0;

  // the pulse generator: a pulse at each edge unless skip was high while ref was low before it
  logic skip_latched = 1'b0;
  always @(negedge clk) skip_latched <= skip;

  // A gap opens on the edge where the search enters it, and the first pulse after that ends it;
  // the search leaves the gap on the edge of its reading, which must use that pulse's sample.
  integer withheld = 0;
  bit     ended = 1'b1;
  logic   end_sample = 1'b0;
  logic   sample;
  integer expected, code_was, step_size, stage_was, target_was;
  bit     in_gap, first_reading, direction, reading, at_last;
  always @(posedge clk) begin
    sample = 1'($urandom(seed));
    late <= #50 sample;
    in_gap = rst_n && dut.phase.name() == "GAP";
    if (in_gap) begin
      reading = dut.late_sync;
      first_reading = dut.first;
      direction = dut.direction;
      code_was = $signed(code);
      stage_was = dut.stage;
      at_last = stage_was == 4;
      target_was = target;
    end
    if (!ended) begin
      if (skip_latched) begin
        withheld = withheld + 1;
      end else begin
        ended = 1'b1;
        end_sample = sample;
      end
    end
    #1;

    if (in_gap && dut.phase.name() != "GAP") begin
      readings++;
      if (!ended || reading !== end_sample) wrong_sample++;
      if (withheld != (1 << stage_was) - 1) wrong_gap++;
      step_size = 8 >> stage_was;
      if (step_size < 1) step_size = 1;
      if (!first_reading && reading != direction)
        expected = at_last ? code_was + (reading ? 1 : 0) + target_was : code_was;
      else
        expected = code_was + (reading ? step_size : -step_size);
      if (expected > 31) expected = 31;
      if (expected < -32) expected = -32;
      if ($signed(code) != expected) begin
        wrong_step++;
        $display("TRIM_TB step from %0d to %0d, expected %0d (stage %0d, reading %b)", code_was, $signed(code),
                 expected, stage_was, reading);
      end
    end
    if (!in_gap && rst_n && dut.phase.name() == "GAP") begin
      withheld = 0;
      ended = 1'b0;
    end
  end

  initial begin
    #5000;
    rst_n = 1'b1;
    for (int run = 0; run < 12; run++) begin
      start_code = 6'(run * 5);
      target = run % 4 == 3 ? -4'sd2 : 4'sd1;
      @(negedge clk);
      start = 1'b1;
      @(negedge clk);
      start = 1'b0;
      @(negedge clk);
      wait (done === 1'b1);
      searches++;
      $display("TRIM_TB search %0d from %0d: code %0d at_end %b", run, $signed(start_code),
               $signed(code), at_end);
    end
    $display("TRIM_TB searches=%0d readings=%0d wrong_sample=%0d wrong_gap=%0d wrong_step=%0d", searches, readings,
             wrong_sample, wrong_gap, wrong_step);
    $finish;
  end

  initial begin
    #(2.0e9);
    $display("TRIM_TB TIMEOUT");
    $finish;
  end
endmodule
