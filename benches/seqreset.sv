// Sequencer reset and enable-order test
`timescale 1ns / 1ps

module seqreset;

  logic clk, enable, supply_ok;
  logic [1:0] width_select;
  logic [7:0] status;
  int unknown_outputs = 0;
  int segments_without_drive = 0;
  int checks = 0;

  sequencer dut (
      .control({clk, enable, supply_ok, width_select}),
      .status (status)
  );

  // count unknown bits, and segments enabled while drv_en is low
  // status is {bias_en, drv_en, ss_release, pgood, seg_en[3:0]}.
  task automatic check(input string when);
    checks++;
    if ($isunknown(status)) begin
      unknown_outputs += $countbits(status, 1'bx, 1'bz);
      $display("unknown output %b %s", status, when);
    end else if (status[6] == 1'b0 && status[3:0] != 4'b0000) begin
      segments_without_drive++;
      $display("segments %b enabled with drv_en low %s", status[3:0], when);
    end
  endtask

  // 20 MHz clock
  always #25 clk = ~clk;

  initial begin
    $display("reset test: enable low from time zero, registers start unknown");
    clk = 1'b0;
    #1 enable = 1'b0;
    supply_ok = 1'b1;
    width_select = 2'b11;
    #1 check("1 ns after enable fell, before any clock edge");

    // held in reset over clock edges
    repeat (4) begin
      @(negedge clk) check("in reset");
    end

    // supply lost while enabled
    enable = 1'b1;
    supply_ok = 1'b0;
    repeat (4) begin
      @(negedge clk) check("enabled without supply_ok");
    end

    // through the whole sequence, with 25% width selected
    $display("reset test: released, running the sequence");
    supply_ok = 1'b1;
    width_select = 2'b00;
    repeat (200) begin
      @(negedge clk) check("running");
    end

    // reset again from the running state
    enable = 1'b0;
    #1 check("1 ns after enable fell while on");
    if (status != 8'b0) begin
      unknown_outputs++;
      $display("outputs not cleared by the reset: %b", status);
    end

    $display("reset test: %0d checks", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("segments_without_drive = %0d", segments_without_drive);
    $finish;
  end

endmodule
