module liemdll_band_search (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        active,
  input  logic        start,
  input  logic        count_done,
  input  logic [13:0] count,
  output logic        measure,
  output logic [2:0]  band,
  output logic [14:0] code,
  output logic        dither,
  output logic        done,
  output logic        failed
);

  localparam logic [6:0] TrialCode = 7'd88;
  localparam logic [6:0] TopCode = 7'd127;
  localparam logic [6:0] TopBit = 7'b1000000;
  localparam logic [2:0] SlowestBand = 3'd7;
  localparam logic [3:0] SettleLast = 4'd15;

  // At the target the divider counts exactly the 2048 reference cycles of a window. Fast means at least two
  // counts over, which a ring at or below the target never reaches with the count's one-count uncertainty.
  localparam logic [13:0] FastCount = 14'd2050;

  localparam logic [1:0] Waiting = 2'd0;
  localparam logic [1:0] Settling = 2'd1;
  localparam logic [1:0] Counting = 2'd2;

  localparam logic [1:0] Bands = 2'd0;
  localparam logic [1:0] Codes = 2'd1;
  localparam logic [1:0] Bottom = 2'd2;
  localparam logic [1:0] Fraction = 2'd3;

  // in sixteenths of a code above the highest slow code
  localparam logic [4:0] HalfCode = 5'd8;

  logic [1:0] step;
  logic [1:0] phase;
  logic [6:0] trial_bit;
  logic [2:0] kept_band;
  logic [6:0] kept_code;
  logic [6:0] whole_code;
  logic [4:0] sixteenths;
  logic [4:0] kept_sixteenths;
  logic [4:0] next_sixteenths;
  logic [3:0] settle;
  logic       retried;
  logic       fast;
  logic [2:0] next_band;
  logic [6:0] next_code;

  assign fast = count >= FastCount;
  assign measure = active && !start && step == Settling && settle == SettleLast;

  // the slowest band fast at the trial code, then the highest code and fraction that are not fast
  assign next_band = fast ? band : kept_band;
  assign next_code = fast ? kept_code : whole_code;
  assign next_sixteenths = fast ? kept_sixteenths : sixteenths;

  // The modulator realises the fraction while the window counts, so the count averages the two codes.
  assign code = {whole_code, 8'd0} + {6'd0, sixteenths, 4'd0};
  assign dither = active && step != Waiting && phase == Fraction;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step <= Waiting;
      phase <= Bands;
      trial_bit <= '0;
      kept_band <= '0;
      kept_code <= '0;
      sixteenths <= '0;
      kept_sixteenths <= '0;
      settle <= '0;
      retried <= 1'b0;
      band <= '0;
      whole_code <= TrialCode;
      done <= 1'b0;
      failed <= 1'b0;
    end else begin
      done <= 1'b0;
      failed <= 1'b0;
      settle <= settle + 4'd1;

      if (start) begin
        step <= Settling;
        phase <= Bands;
        trial_bit <= 7'b0000100;
        kept_band <= '0;
        kept_code <= '0;
        sixteenths <= '0;
        retried <= 1'b0;
        settle <= '0;
        band <= 3'b100;
        whole_code <= TrialCode;
      end else if (!active) begin
        step <= Waiting;
      end else if (step == Settling && settle == SettleLast) begin
        step <= Counting;
      end else if (step == Counting && count_done) begin
        step <= Settling;
        settle <= '0;
        trial_bit <= trial_bit >> 1;

        case (phase)
          Bands: begin
            kept_band <= next_band;
            if (trial_bit[0]) begin
              phase <= Codes;
              trial_bit <= TopBit;
              band <= next_band;
              whole_code <= TopBit;
            end else begin
              band <= next_band | trial_bit[3:1];
            end
          end

          Codes: begin
            kept_code <= next_code;
            if (!trial_bit[0]) begin
              whole_code <= next_code | (trial_bit >> 1);
            end else if (next_code >= TopCode - 7'd1) begin
              // slow up to the top code, which leaves no code above for tracking: one band faster, once
              if (!retried && kept_band != 3'd0) begin
                retried <= 1'b1;
                kept_band <= kept_band - 3'd1;
                band <= kept_band - 3'd1;
                kept_code <= '0;
                trial_bit <= TopBit;
                whole_code <= TopBit;
              end else begin
                step <= Waiting;
                failed <= 1'b1;
              end
            end else if (next_code == 7'd0) begin
              // code 1 was fast, so code 0 decides
              phase <= Bottom;
              whole_code <= 7'd0;
            end else begin
              // The fraction is searched in the upper half of the code above the highest slow one, so that the
              // rounded code the DAC holds while the modulator is off is still the lowest fast code.
              phase <= Fraction;
              whole_code <= next_code;
              sixteenths <= HalfCode;
              kept_sixteenths <= '0;
              trial_bit <= {2'd0, HalfCode};
            end
          end

          Fraction: begin
            kept_sixteenths <= next_sixteenths;
            // fast at half a code ends the search there
            if (trial_bit[3] && fast) begin
              step <= Waiting;
              done <= 1'b1;
            end else if (!trial_bit[0]) begin
              sixteenths <= next_sixteenths | 5'(trial_bit >> 1);
            end else begin
              step <= Waiting;
              sixteenths <= next_sixteenths + 5'd1;
              done <= 1'b1;
            end
          end

          default: begin
            if (!fast) begin
              step <= Waiting;
              whole_code <= 7'd1;
              done <= 1'b1;
            end else if (!retried && kept_band != SlowestBand) begin
              // still fast at code 0: one band slower, once
              retried <= 1'b1;
              phase <= Codes;
              kept_band <= kept_band + 3'd1;
              band <= kept_band + 3'd1;
              kept_code <= '0;
              trial_bit <= TopBit;
              whole_code <= TopBit;
            end else begin
              step <= Waiting;
              failed <= 1'b1;
            end
          end
        endcase
      end
    end
  end

endmodule
