// teaflash real-number model

`timescale 1ns / 1fs

module teaflash_model (
    input  logic       clk,
    input  logic       rst_n,
    output logic [4:0] code
);

    import preamp_model::*;
    import ladder_model::*;
    import comparator_model::*;

    // preamplifiers 2 to 17 serve the thresholds, the dummies only terminate the network
    localparam int FIRST = 2;
    localparam int LAST = 17;
    localparam int OUTPUTS = 31;

    // parameters of the block runs
    real threshold [FIRST:LAST];
    real gain [FIRST:LAST];
    real linear_range [FIRST:LAST];
    real tau [FIRST:LAST];
    real delay [FIRST:LAST];
    real coupling [FIRST:LAST];
    real coupling_tau [FIRST:LAST];
    real residual [1:OUTPUTS];
    real offset [1:OUTPUTS];
    real input_tau;
    real sample_delay_rise;
    real sample_delay_fall;
    real step;

    // state of the chain at the present time, and the inputs of each pole one step back
    real now;
    real back;
    real common_delay;
    real source, source_before;
    real pin;
    real delayed_pin [FIRST:LAST];
    real delayed_before [FIRST:LAST];
    real pin_lowpass [FIRST:LAST];
    real drive [FIRST:LAST];
    real drive_before [FIRST:LAST];
    real held [FIRST:LAST];

    logic [OUTPUTS:1] thermometer = '0;
    logic [OUTPUTS:1] onehot;
    logic clk_correct;

    // read the parameter file, one 'name index value' a line
    task automatic load_parameters(input string path);
        int file, index, count;
        logic [8*24:1] name;
        real value;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model: cannot open parameter file %s", path);
        count = 0;
        while ($fscanf(file, "%s %d %f", name, index, value) == 3) begin
            count++;
            case (name)
                "threshold": threshold[index] = value;
                "gain": gain[index] = value;
                "linear_range": linear_range[index] = value;
                "tau": tau[index] = value;
                "delay": delay[index] = value;
                "coupling": coupling[index] = value;
                "coupling_tau": coupling_tau[index] = value;
                "residual": residual[index] = value;
                "offset": offset[index] = value;
                "input_tau": input_tau = value;
                "sample_delay_rise": sample_delay_rise = value;
                "sample_delay_fall": sample_delay_fall = value;
                default: $fatal(1, "model: unknown parameter %0s", name);
            endcase
        end
        $fclose(file);
        $display("model: read %0d parameters from %s", count, path);
    endtask

    // settle the chain to the input at time zero
    // The preamplifiers' excess delays are applied as their mean at the source and the rest as
    // a first-order correction at each preamplifier, which is exact to a few ps at Nyquist.
    task automatic start(input real longest_step);
        step = longest_step;
        back = step;
        common_delay = 0.0;
        for (int p = FIRST; p <= LAST; p++)
            common_delay += delay[p] / (LAST - FIRST + 1);
        now = 0.0;
        source = model_input::value(-common_delay);
        source_before = model_input::value(-common_delay - step);
        pin = source;
        for (int p = FIRST; p <= LAST; p++) begin
            delayed_pin[p] = pin;
            delayed_before[p] = pin;
            pin_lowpass[p] = pin;
            drive[p] = saturate(pin - threshold[p], gain[p], linear_range[p]);
            drive_before[p] = drive[p];
            held[p] = drive[p];
        end
    endtask

    // advance every chain to the target time in equal steps no longer than step
    task automatic advance(input real target);
        int count;
        real h, next_source, next_pin, slope, delayed, next_lowpass, next_drive, input_decay;
        real coupling_decay [FIRST:LAST];
        real output_decay [FIRST:LAST];
        if (target <= now)
            return;
        count = $rtoi((target - now) / step) + 1;
        h = (target - now) / count;
        input_decay = $exp(-h / input_tau);
        for (int p = FIRST; p <= LAST; p++) begin
            coupling_decay[p] = $exp(-h / coupling_tau[p]);
            output_decay[p] = $exp(-h / tau[p]);
        end
        repeat (count) begin
            // input pole of the source resistance and the input capacitance
            next_source = model_input::value(now + h - common_delay);
            next_pin = pole_update(pin, source_before, source, next_source, back, h, input_decay, input_tau);
            slope = (next_source - next_pin) / input_tau;

            // feedthrough into the taps, saturating gain, then the output pole
            for (int p = FIRST; p <= LAST; p++) begin
                delayed = next_pin - (delay[p] - common_delay) * slope;
                next_lowpass = pole_update(pin_lowpass[p], delayed_before[p], delayed_pin[p], delayed, back, h,
                                           coupling_decay[p], coupling_tau[p]);
                next_drive = saturate(delayed - reference(threshold[p], coupling[p], delayed, next_lowpass),
                                      gain[p], linear_range[p]);
                held[p] = pole_update(held[p], drive_before[p], drive[p], next_drive, back, h, output_decay[p], tau[p]);
                drive_before[p] = drive[p];
                drive[p] = next_drive;
                pin_lowpass[p] = next_lowpass;
                delayed_before[p] = delayed_pin[p];
                delayed_pin[p] = delayed;
            end
            source_before = source;
            source = next_source;
            pin = next_pin;
            back = h;
            now += h;
        end
    endtask

    // comparator input k, direct or interpolated
    function automatic real comparator_input(int k);
        int p;
        p = (k + 3) / 2;
        if (k % 2)
            return held[p] - residual[k];
        return (held[p] + held[p + 1]) / 2.0 - residual[k];
    endfunction

    // Each comparator samples a rising input at sample_delay_rise and a falling one at
    // sample_delay_fall after the clock edge at the pin. Both instants are bracketed by
    // two readings 10 ps outside them, and each comparator input is interpolated between them.
    real early [1:OUTPUTS];
    real late [1:OUTPUTS];

    always @(posedge clk) begin
        real edge_time, first_instant, last_instant, instant, value;
        edge_time = $realtime;
        first_instant = edge_time + ((sample_delay_rise < sample_delay_fall) ? sample_delay_rise : sample_delay_fall) - 0.01;
        last_instant = edge_time + ((sample_delay_rise > sample_delay_fall) ? sample_delay_rise : sample_delay_fall) + 0.01;
        advance(first_instant);
        for (int k = 1; k <= OUTPUTS; k++)
            early[k] = comparator_input(k);
        advance(last_instant);
        for (int k = 1; k <= OUTPUTS; k++)
            late[k] = comparator_input(k);

        // decide each comparator at its own instant
        for (int k = 1; k <= OUTPUTS; k++) begin
            instant = (late[k] >= early[k]) ? sample_delay_rise : sample_delay_fall;
            value = early[k] + (late[k] - early[k]) * (edge_time + instant - first_instant) / (last_instant - first_instant);
            thermometer[k] <= decide(value, offset[k]);
        end
    end

    // correct and encode as the circuit does, the correction cells on the inverted clock
    assign clk_correct = ~clk;

    correction_model correction (.clk(clk_correct), .t(thermometer), .onehot(onehot));

    encoder encode (.clk(clk), .rst_n(rst_n), .onehot(onehot), .code(code));

endmodule
