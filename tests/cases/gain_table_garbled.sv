// Gain table with the N = 6 entry of kp_table missing
package orgat_pkg;
  function automatic logic [6:0] kp_table(input logic [3:0] n);
    case (n)
      4'd4:    kp_table = 7'd72;
      4'd5:    kp_table = 7'd57;
      4'd7:    kp_table = 7'd41;
      default: kp_table = 7'd36;
    endcase
  endfunction

  function automatic logic [7:0] ki_table(input logic [3:0] n);
    case (n)
      4'd4:    ki_table = 8'd98;
      4'd5:    ki_table = 8'd79;
      4'd6:    ki_table = 8'd66;
      4'd7:    ki_table = 8'd56;
      default: ki_table = 8'd49;
    endcase
  endfunction
endpackage
