// Power-up sequencer
`timescale 1ns / 1ps

module sequencer #(
    parameter int BIAS_CYCLES      = 24,
    parameter int DRIVE_CYCLES     = 4,
    parameter int SOFTSTART_CYCLES = 140,
    parameter int PGOOD_CYCLES     = 16
) (
    input  logic [4:0] control,  // {clk, en, supply_ok, wsel[1:0]}
    output logic [7:0] status    // {bias_en, drv_en, ss_release, pgood, seg_en[3:0]}
);

  typedef enum logic [2:0] {
    OFF        = 3'd0,
    BIAS       = 3'd1,
    DRIVE      = 3'd2,
    SOFTSTART  = 3'd3,
    PGOOD_WAIT = 3'd4,
    ON         = 3'd5
  } state_t;

  logic clk, enable, supply_ok;
  logic [1:0] width_select;
  assign {clk, enable, supply_ok, width_select} = control;

  // reset while either the enable or a rail is missing
  logic reset_n_async;
  assign reset_n_async = enable & supply_ok;

  // release the reset through two flops
  logic [1:0] reset_sync;
  always_ff @(posedge clk or negedge reset_n_async) begin
    if (!reset_n_async) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  logic reset_n;
  assign reset_n = reset_sync[1];

  // state and cycle count
  state_t state;
  logic [7:0] count;
  logic [3:0] segments;

  function automatic logic [7:0] length_of(state_t s);
    case (s)
      BIAS:       return 8'(BIAS_CYCLES - 1);
      DRIVE:      return 8'(DRIVE_CYCLES - 1);
      SOFTSTART:  return 8'(SOFTSTART_CYCLES - 1);
      PGOOD_WAIT: return 8'(PGOOD_CYCLES - 1);
      default:    return 8'd0;
    endcase
  endfunction

  function automatic state_t next_of(state_t s);
    case (s)
      OFF:        return BIAS;
      BIAS:       return DRIVE;
      DRIVE:      return SOFTSTART;
      SOFTSTART:  return PGOOD_WAIT;
      default:    return ON;
    endcase
  endfunction

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state <= OFF;
      count <= 8'd0;
    end else if (state == ON) begin
      count <= 8'd0;
    end else if (state == OFF || count == length_of(state)) begin
      state <= next_of(state);
      count <= 8'd0;
    end else begin
      count <= count + 8'd1;
    end
  end

  // segment enables
  // Every segment carries the soft-start inrush. The selected width is applied halfway through
  // soft-start, once the inrush has fallen below a tenth of its start, so that the width change
  // settles with the output before PGOOD.
  logic inrush;
  assign inrush = (state == DRIVE) || (state == SOFTSTART && count < 8'(SOFTSTART_CYCLES / 2));

  logic [3:0] selected;
  always_comb begin
    case (width_select)
      2'b00:   selected = 4'b0001;
      2'b01:   selected = 4'b0011;
      2'b10:   selected = 4'b0111;
      default: selected = 4'b1111;
    endcase
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) segments <= 4'b0000;
    else if (state == OFF || state == BIAS) segments <= 4'b0000;
    else if (inrush) segments <= 4'b1111;
    else segments <= selected;
  end

  // registered outputs, free of decode glitches
  logic bias_enable, drive_enable, softstart_release, power_good;
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      bias_enable       <= 1'b0;
      drive_enable      <= 1'b0;
      softstart_release <= 1'b0;
      power_good        <= 1'b0;
    end else begin
      bias_enable       <= (state != OFF);
      drive_enable      <= (state != OFF) && (state != BIAS);
      softstart_release <= (state == SOFTSTART) || (state == PGOOD_WAIT) || (state == ON);
      power_good        <= (state == ON);
    end
  end

  assign status = {bias_enable, drive_enable, softstart_release, power_good, segments};

endmodule
