// Behavioural channel around the search: trim DAC, output offset and strobed comparator.
`timescale 1ns / 1ps

module channel_model (
    input  logic [5:0] code,
    input  logic       cal_done,
    input  logic       strobe,
    output logic       decision
);

    localparam real DECISION_NS = 20.0;   // comparator_decision row's limit

    real    raw_offset_mv = 0.0;          // VOUT - VCM at code 32 with the half unit on
    real    step_mv = 3.0;
    real    cmp_offset_mv = 0.0;          // VOUT - VCM at which the decision flips
    real    noise_mv = 0.0;               // sigma of the noise on each decision
    integer seed = 1;

    integer decisions = 0;
    integer noise_flips = 0;              // decisions that the noise turned over
    real    largest_noise_mv = 0.0;

    // DAC AND OUTPUT
    // A low bit steers its unit into the op-amp's inverting node, which pulls VOUT down, so VOUT
    // rises with the code. Code 32 nets zero while the half unit is on, and CAL_DONE dumps it.
    function automatic real output_mv(input logic [5:0] dac_code, input logic half_dumped);
        output_mv = raw_offset_mv + (real'(dac_code) - 32.0) * step_mv;
        if (half_dumped) output_mv = output_mv + 0.5 * step_mv;
    endfunction

    function automatic real vout_mv();
        vout_mv = output_mv(code, cal_done);
    endfunction

    task automatic configure(input real raw, input real step, input real offset, input real noise);
        raw_offset_mv = raw;
        step_mv = step;
        cmp_offset_mv = offset;
        noise_mv = noise;
    endtask

    // The SR latch holds no decision before its first strobe.
    task automatic power_up();
        decision = 1'bx;
    endtask

    initial decision = 1'bx;

    // COMPARATOR
    always @(posedge strobe) begin : compare
        real noise;
        real level;
        logic quiet;
        logic noisy;

        noise = 0.0;
        if (noise_mv > 0.0) noise = noise_mv * $dist_normal(seed, 0, 1000000) / 1.0e6;
        // Icarus 13 reports $isunknown of a concatenation as unknown, so each signal is tested alone.
        if ($isunknown(code) || $isunknown(cal_done)) begin
            decision <= #(DECISION_NS) 1'bx;
        end else begin
            level = vout_mv() - cmp_offset_mv;
            quiet = level > 0.0;
            noisy = level + noise > 0.0;
            decisions = decisions + 1;
            if (noisy != quiet) noise_flips = noise_flips + 1;
            if (noise > largest_noise_mv) largest_noise_mv = noise;
            if (-noise > largest_noise_mv) largest_noise_mv = -noise;
            decision <= #(DECISION_NS) noisy;
        end
    end

endmodule
