// Register block
`timescale 1ns/1ps

module pll_registers (
  input  logic        pclk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [3:0]  paddr,
  input  logic [7:0]  pwdata,
  output logic [7:0]  prdata,
  output logic        pready,

  // Controls toward the reference domain
  output logic [15:0] config_bus,
  input  logic        restart_sent,

  // Status, already synchronised to pclk
  input  logic        locked,
  input  logic        ref_lost,
  input  logic        cal_fail,
  input  logic        searching,
  input  logic        fll_active,
  input  logic        out_of_range,
  input  logic [4:0]  code
);

  localparam logic [3:0] CTRL   = 4'h0;
  localparam logic [3:0] BAND   = 4'h1;
  localparam logic [3:0] LOCK   = 4'h2;
  localparam logic [3:0] STATUS = 4'h3;
  localparam logic [3:0] CODE   = 4'h4;

  logic       enable;
  logic       five;
  logic       bypass;
  logic       fll;
  logic       restart_toggle;
  logic [4:0] band_value;
  logic       band_override;
  logic [1:0] window;
  logic       trim_override;
  logic [1:0] trim_value;
  logic       write;
  logic       read_setup;

  assign pready     = 1'b1;
  assign write      = psel && penable && pwrite;
  assign read_setup = psel && !penable && !pwrite;
  assign config_bus = {restart_toggle, fll, trim_value, trim_override, window,
                       band_override, band_value, bypass, five, enable};

  // Write the control registers
  // A restart flips its bit against the copy last sent, so restarts written
  // while a transfer is in flight merge into one rather than cancel.
  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) begin
      enable         <= 1'b1;
      five           <= 1'b1;
      bypass         <= 1'b0;
      fll            <= 1'b0;
      restart_toggle <= 1'b0;
      band_value     <= '0;
      band_override  <= 1'b0;
      window         <= '0;
      trim_override  <= 1'b0;
      trim_value     <= '0;
    end else if (write) begin
      case (paddr)
        CTRL: begin
          enable <= pwdata[0];
          five   <= pwdata[1];
          bypass <= pwdata[2];
          fll    <= pwdata[4];
          if (pwdata[3]) restart_toggle <= ~restart_sent;
        end
        BAND: begin
          band_value    <= pwdata[4:0];
          band_override <= pwdata[7];
        end
        LOCK: begin
          window        <= pwdata[1:0];
          trim_override <= pwdata[2];
          trim_value    <= pwdata[4:3];
        end
        default: ;
      endcase
    end
  end

  // Read in the setup phase
  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) begin
      prdata <= '0;
    end else if (read_setup) begin
      case (paddr)
        CTRL:    prdata <= {3'b0, fll, 1'b0, bypass, five, enable};
        BAND:    prdata <= {band_override, 2'b0, band_value};
        LOCK:    prdata <= {3'b0, trim_value, trim_override, window};
        STATUS:  prdata <= {2'b0, out_of_range, fll_active, searching, cal_fail, ref_lost, locked};
        CODE:    prdata <= {3'b0, code};
        default: prdata <= '0;
      endcase
    end
  end

endmodule
