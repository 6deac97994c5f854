// chirp_stage: behavioural model of one aubade-chirp amplifier stage

`include "constants.vams"
`include "disciplines.vams"

module chirp_stage(in_p, in_n, out_p, out_n, range, gnd);
    inout in_p, in_n, out_p, out_n, range, gnd;
    electrical in_p, in_n, out_p, out_n, range, gnd;
    electrical a, b, envelope_first, envelope_second, quadrature_first, quadrature_second, bias;

    // long range, range pin low
    parameter real long_center_frequency = 60e9 from (0:inf);   // Hz
    parameter real long_quality_factor = 2.0 from (0.1:1000];   // dimensionless
    parameter real long_gain = 1.0 from (0:inf);                // V/V
    parameter real long_saturation = 1.0 from (0:inf);          // V
    parameter real long_sharpness = 1.0 from [0.2:50];          // dimensionless
    parameter real long_am_pm = 0.0 from [-90:90];              // degrees/dB
    parameter real long_linear_share = 0.0 from [0:0.95];       // dimensionless
    parameter real long_saturation_exponent = 0.0 from [-20:20]; // dimensionless
    parameter real long_saturation_curvature = 0.0 from [-1000:1000]; // dimensionless

    // short range, range pin high
    parameter real short_center_frequency = 60e9 from (0:inf);  // Hz
    parameter real short_quality_factor = 2.0 from (0.1:1000];  // dimensionless
    parameter real short_gain = 1.0 from (0:inf);               // V/V
    parameter real short_saturation = 1.0 from (0:inf);         // V
    parameter real short_sharpness = 1.0 from [0.2:50];         // dimensionless
    parameter real short_am_pm = 0.0 from [-90:90];             // degrees/dB
    parameter real short_linear_share = 0.0 from [0:0.95];      // dimensionless
    parameter real short_saturation_exponent = 0.0 from [-20:20]; // dimensionless
    parameter real short_saturation_curvature = 0.0 from [-1000:1000]; // dimensionless

    // The saturation holds at this drive frequency. Away from it its logarithm
    // moves by the exponent times x plus the curvature times x squared, where
    // x is the detune, the logarithm of the drive frequency over this one
    // (limited, below): a power law where the curvature is zero, and with it
    // a law that can rise or fall to both sides, as the driver's does at slow_hot.
    parameter real saturation_frequency = 60e9 from (0:inf);    // Hz

    // ports, envelope and range control
    parameter real input_resistance = 50.0 from (0:inf);        // ohm
    parameter real output_resistance = 50.0 from (0:inf);       // ohm
    parameter real envelope_bandwidth = 6e9 from (0:inf);       // Hz
    parameter real range_threshold = 0.6;                       // V
    parameter real range_width = 0.05 from (0:inf);             // V
    parameter real bias_time_constant = 3e-9 from (0:inf);      // s

    // Every internal node is written as KCL on this capacitance, so its
    // voltage obeys the state equation of the section it belongs to.
    localparam real node_capacitance = 1e-12;                   // F

    // The root of the envelope is floored smoothly at this level, so that
    // it and its derivative stay finite when there is no drive.
    localparam real envelope_floor = 1e-9;                      // V

    // The saturation law's detune, the logarithm of the drive frequency over
    // saturation_frequency, is limited smoothly to this size (0.67 to 1.49
    // times that frequency). While a drive starts, the frequency estimate is a
    // ratio of two envelopes near their floors and can read far off the band,
    // where a curvature would overflow the law; from 57 to 64 GHz the limit
    // moves the detune by less than 1 %, and the fit uses the same limit.
    localparam real detune_limit = 0.4;                         // dimensionless

    real s, center_frequency, quality_factor, gain, saturation, sharpness, am_pm, linear_share;
    real quadrature, drive_frequency, detune, long_law, short_law;
    real w0, vin, va, vb, envelope_time;
    real square, amplitude, drive, power, ratio, compression_db, phase, vo, target;

    analog begin
        // range blend
        s = V(bias, gnd);
        center_frequency = long_center_frequency + s * (short_center_frequency - long_center_frequency);
        quality_factor = long_quality_factor + s * (short_quality_factor - long_quality_factor);
        gain = long_gain + s * (short_gain - long_gain);
        saturation = long_saturation + s * (short_saturation - long_saturation);
        sharpness = long_sharpness + s * (short_sharpness - long_sharpness);
        am_pm = long_am_pm + s * (short_am_pm - long_am_pm);
        linear_share = long_linear_share + s * (short_linear_share - long_linear_share);

        // input
        vin = V(in_p, in_n);
        I(in_p, in_n) <+ vin / input_resistance;

        // band-pass resonator
        w0 = `M_TWO_PI * center_frequency;
        va = V(a, gnd);
        vb = V(b, gnd);
        I(a, gnd) <+ node_capacitance * (ddt(va) - w0 / quality_factor * (vin - va) + w0 * vb);
        I(b, gnd) <+ node_capacitance * (ddt(vb) - w0 * va);

        // envelope
        // Run the model in steps of 0.1 ps. At 0.5 ps the mean square of a
        // 60 GHz tone read 3.5 % low, which moved the chain's OP1dB by 0.15 dB.
        envelope_time = 1.0 / (`M_TWO_PI * envelope_bandwidth);
        I(envelope_first, gnd) <+ node_capacitance
            * (ddt(V(envelope_first, gnd)) - (va * va - V(envelope_first, gnd)) / envelope_time);
        I(envelope_second, gnd) <+ node_capacitance * (ddt(V(envelope_second, gnd))
            - (V(envelope_first, gnd) - V(envelope_second, gnd)) / envelope_time);
        square = 2.0 * V(envelope_second, gnd);
        square = 0.5 * (square + sqrt(square * square + pow(envelope_floor, 4)));
        amplitude = sqrt(square);

        // drive frequency
        // At a steady tone vb is w0/w times va in amplitude, so the mean squares
        // of the two resonator states, low-passed alike, give the frequency.
        I(quadrature_first, gnd) <+ node_capacitance
            * (ddt(V(quadrature_first, gnd)) - (vb * vb - V(quadrature_first, gnd)) / envelope_time);
        I(quadrature_second, gnd) <+ node_capacitance * (ddt(V(quadrature_second, gnd))
            - (V(quadrature_first, gnd) - V(quadrature_second, gnd)) / envelope_time);
        quadrature = 2.0 * V(quadrature_second, gnd);
        quadrature = 0.5 * (quadrature + sqrt(quadrature * quadrature + pow(envelope_floor, 4)));
        drive_frequency = center_frequency * amplitude / sqrt(quadrature);
        // The law's logarithm is blended between the ranges as a whole, as
        // the range blend above does for each parameter. (Its exponent and
        // curvature blended in variables of their own made this build give
        // gains above the small-signal gain: design notes.)
        detune = detune_limit * tanh(ln(drive_frequency / saturation_frequency) / detune_limit);
        long_law = (long_saturation_exponent + long_saturation_curvature * detune) * detune;
        short_law = (short_saturation_exponent + short_saturation_curvature * detune) * detune;
        saturation = saturation * exp(long_law + s * (short_law - long_law));

        // limiter
        // The linear share passes the limiter untouched. It stands for a
        // stage whose gain falls to a floor rather than to zero, as the driver
        // does when the output stage's input loads it harder in compression.
        drive = gain * amplitude / saturation;
        power = pow(drive, 2.0 * sharpness);
        if (power < 1e-6)
            ratio = 1.0 - power / (3.0 * sharpness);
        else
            ratio = pow(tanh(pow(drive, sharpness)), 1.0 / sharpness) / drive;
        ratio = linear_share + (1.0 - linear_share) * ratio;

        // AM-PM
        compression_db = -20.0 * ln(ratio) / ln(10.0);
        phase = am_pm * compression_db * `M_PI / 180.0;

        // output
        vo = gain * ratio * (va * cos(phase) - vb * sin(phase));
        I(out_p, out_n) <+ (V(out_p, out_n) - vo) / output_resistance;

        // range bias
        target = 0.5 * (1.0 + tanh((V(range, gnd) - range_threshold) / range_width));
        I(bias, gnd) <+ node_capacitance * (ddt(s) - (target - s) / bias_time_constant);
    end
endmodule
