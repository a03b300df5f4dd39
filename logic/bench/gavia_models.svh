// behavioural modulator and replica, shared by the logic and power testbenches;
// the including module sets DITHER, the rms of a seeded input noise in units

    // discrete-time prototype with NTF (1 - 1/z)^2, both integrators scaled by the
    // time constant that the connected code gives at the present rho
    real input_units = 0.0;
    real tap_units = 1.2;
    real first = 0.0;
    real second = 0.0;
    real rho = 1.0;
    int  feedback;
    int  dither_seed = 7;

    function automatic logic [2:0] quantize(input real level);
        return {level >= 2.0, level >= 0.0, level >= -2.0};
    endfunction

    // both states stop at the OTAs' swing, 20 units, as the integrators' outputs stopped
    // at 1.15 and 1.22 V differential in the whole circuit at 1.2 FS (make overload), with
    // 60 mV a unit at the second integrator
    localparam real SWING = 20.0;
    real first_peak = 0.0;
    real second_peak = 0.0;

    function automatic real clip(input real level);
        return level > SWING ? SWING : (level < -SWING ? -SWING : level);
    endfunction

    function automatic real time_constant(input logic [5:0] code);
        return rho * (0.5 + code / 64.0);
    endfunction

    // IRST empties both integrators and presets the code to +1 (011) by itself, and ckq
    // stops while it holds the windows shut
    always @(posedge irst) begin
        first = 0.0;
        second = 0.0;
        thermometer <= #1000 3'b011;
    end

    always @(posedge ckq) begin
        real drive;
        real gain;
        logic [2:0] decision;
        drive = ten ? (tapsel ? -tap_units : tap_units) : input_units;
        if (DITHER > 0.0) drive += DITHER * $dist_normal(dither_seed, 0, 1000) / 1000.0;
        gain = 1.0 / time_constant(trim_connect);
        if (!irst) begin
            decision = quantize(second);
            thermometer <= #1000 decision;
            feedback = 2 * (decision[2] + decision[1] + decision[0]) - 3;
            first = clip(first + gain * (drive - feedback));
            second = clip(second + gain * (first + drive - feedback));
            if (first > first_peak) first_peak = first;
            if (-first > first_peak) first_peak = -first;
            if (second > second_peak) second_peak = second;
            if (-second > second_peak) second_peak = -second;
        end
    end

    // replica: the plate passes VREF when the charge time exceeds 25 ns times
    // the time constant of the replica code, and the latch holds CAL between ckc pulses
    real charge_time = 0.0;
    realtime charge_began;

    always @(posedge chg) charge_began = $realtime;
    always @(negedge chg) charge_time += $realtime - charge_began;
    always @(posedge crst) charge_time = 0.0;
    always @(posedge ckc) cal <= #1000 (charge_time / (25000.0 * time_constant(replica_trim)) > 1.0);
