// Pump trim of each band
function automatic logic [1:0] pump_trim(input logic [4:0] band);
  case (band)
    5'd0: pump_trim = 2'd0;
    5'd1: pump_trim = 2'd0;
    5'd2: pump_trim = 2'd0;
    5'd3: pump_trim = 2'd0;
    5'd4: pump_trim = 2'd0;
    5'd5: pump_trim = 2'd0;
    5'd6: pump_trim = 2'd0;
    5'd7: pump_trim = 2'd0;
    5'd8: pump_trim = 2'd0;
    5'd9: pump_trim = 2'd0;
    5'd10: pump_trim = 2'd0;
    5'd11: pump_trim = 2'd0;
    5'd12: pump_trim = 2'd0;
    5'd13: pump_trim = 2'd0;
    5'd14: pump_trim = 2'd0;
    5'd15: pump_trim = 2'd0;
    5'd16: pump_trim = 2'd0;
    5'd17: pump_trim = 2'd0;
    5'd18: pump_trim = 2'd0;
    5'd19: pump_trim = 2'd0;
    5'd20: pump_trim = 2'd0;
    5'd21: pump_trim = 2'd0;
    5'd22: pump_trim = 2'd0;
    5'd23: pump_trim = 2'd0;
    5'd24: pump_trim = 2'd0;
    5'd25: pump_trim = 2'd0;
    5'd26: pump_trim = 2'd0;
    5'd27: pump_trim = 2'd0;
    5'd28: pump_trim = 2'd0;
    5'd29: pump_trim = 2'd0;
    5'd30: pump_trim = 2'd0;
    5'd31: pump_trim = 2'd0;
    default: pump_trim = 2'd0;
  endcase
endfunction
