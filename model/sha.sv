`timescale 1ns / 1ps

module sha_model #(
    parameter real POR_TIME = 2000.0,
    parameter PARAMETERS = ""
) (
    input  real  inp,
    input  real  inn,
    input  logic clk,
    input  logic pd,
    output logic ready,
    output real  outp,
    output real  outn
);

    localparam real BOLTZMANN = 1.380649e-23;

    // circuit values, times in ns and slew in V/ns; a parameter file from model/fit.py overrides them by name
    real vdd = 1.2;
    real vcm = 0.6;
    real kelvin = 300.15;
    real sampling_capacitor = 2.0e-12;
    real feedback_factor = 0.65;
    real ota_noise = 80e-6;
    real tau = 3.0;
    real slew = 0.04;
    real bias_tau = 50.0;
    real cm_offset = 0.0;
    real noise = 1.0;
    integer seed = 1;

    // phases after each clk edge, in ns
    real clock_delay = 0.5;
    real advance = 1.2;
    real nonoverlap = 1.0;
    real output_step = 0.5;

    // ota input against output, a table rising in vod
    localparam int TABLE = 256;
    real ota_vod[0:TABLE-1];
    real ota_vid[0:TABLE-1];
    integer ota_points;

    // sampling error, v + switch_static[k] v**k - (switch_dynamic[k] v**k) dv/dt, dv/dt in V/ns
    real switch_static[0:3];
    real switch_dynamic[0:2];

    // power-on reset
    logic por;
    logic preset;

    initial begin
        por = 1'b1;
        #(POR_TIME) por = 1'b0;
    end

    seq sequencer (
        .clk(clk),
        .pd(pd),
        .por(por),
        .preset(preset),
        .ready(ready)
    );

    // parameter file, lines of a name and a value, or ota_curve, vod and vid
    integer file, count;
    reg [8*40-1:0] name;
    real value, second;
    string path, line;

    initial begin
        ota_points = 0;
        for (int k = 0; k < 4; k++) switch_static[k] = 0.0;
        for (int k = 0; k < 3; k++) switch_dynamic[k] = 0.0;
        path = PARAMETERS;
        void'($value$plusargs("model_parameters=%s", path));
        if (path != "") begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "sha_model cannot open %s", path);
            while ($fgets(line, file)) begin
                count = $sscanf(line, "%s %f %f", name, value, second);
                if (count == 3 && name == "ota_curve") add_point(value, second);
                else if (count == 2 && name != "ota_curve") assign_parameter(name, value);
                else $fatal(1, "sha_model cannot read the line '%0s' of %0s", line, path);
            end
            $fclose(file);
        end
        if (ota_points == 0) begin
            add_point(-0.8, -0.8 / 355.0);
            add_point(0.8, 0.8 / 355.0);
        end
        if (ota_points < 2) $fatal(1, "sha_model needs two points of the ota curve or none");
        void'($value$plusargs("noise=%f", noise));
        void'($value$plusargs("seed=%d", seed));
    end

    task automatic assign_parameter(input reg [8*40-1:0] key, input real number);
        case (key)
            "vdd": vdd = number;
            "vcm": vcm = number;
            "kelvin": kelvin = number;
            "sampling_capacitor": sampling_capacitor = number;
            "feedback_factor": feedback_factor = number;
            "ota_noise": ota_noise = number;
            "tau": tau = number;
            "slew": slew = number;
            "bias_tau": bias_tau = number;
            "cm_offset": cm_offset = number;
            "clock_delay": clock_delay = number;
            "advance": advance = number;
            "nonoverlap": nonoverlap = number;
            "switch_static_0": switch_static[0] = number;
            "switch_static_2": switch_static[2] = number;
            "switch_static_3": switch_static[3] = number;
            "switch_dynamic_0": switch_dynamic[0] = number;
            "switch_dynamic_1": switch_dynamic[1] = number;
            "switch_dynamic_2": switch_dynamic[2] = number;
            default: $fatal(1, "sha_model has no parameter %0s", key);
        endcase
    endtask

    task automatic add_point(input real vod, input real vid);
        if (ota_points == TABLE) $fatal(1, "sha_model takes at most %0d points of the ota curve", TABLE);
        if (ota_points > 0 && (vod <= ota_vod[ota_points - 1] || vid <= ota_vid[ota_points - 1]))
            $fatal(1, "sha_model needs an ota curve that rises in vod and vid");
        ota_vod[ota_points] = vod;
        ota_vid[ota_points] = vid;
        ota_points++;
    endtask

    function automatic real gaussian();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // bias after the release of power-down
    logic powered;
    real release_time;

    assign powered = !(pd || por);

    always @(posedge powered) release_time = $realtime;

    function automatic real bias();
        if (!powered) return 0.0;
        return 1.0 - $exp(-($realtime - release_time) / bias_tau);
    endfunction

    // input slope through the bootstrapped switch
    real input_now, input_before, time_now, time_before;

    // inp and inn may change in two events of one time step
    always @(inp or inn) begin
        if ($realtime != time_now) begin
            input_before = input_now;
            time_before = time_now;
        end
        input_now = inp - inn;
        time_now = $realtime;
    end

    function automatic real input_slope();
        if (time_now <= time_before) return 0.0;
        return (input_now - input_before) / (time_now - time_before);
    endfunction

    // charge frozen when ph1a falls
    function automatic real track(input real v, input real slope);
        real sampled;
        sampled = v + switch_static[0] + switch_static[2] * v ** 2 + switch_static[3] * v ** 3;
        sampled -= (switch_dynamic[0] + switch_dynamic[1] * v + switch_dynamic[2] * v ** 2) * slope;
        if (noise != 0.0) sampled += $sqrt(2.0 * BOLTZMANN * kelvin / sampling_capacitor) * gaussian();
        return sampled;
    endfunction

    // beyond the ends of the table the ota has a gain of one
    function automatic real ota_input(input real vod);
        int low, high, middle;
        if (vod <= ota_vod[0]) return ota_vid[0] + (vod - ota_vod[0]);
        if (vod >= ota_vod[ota_points - 1]) return ota_vid[ota_points - 1] + (vod - ota_vod[ota_points - 1]);
        low = 0;
        high = ota_points - 1;
        while (high - low > 1) begin
            middle = (low + high) / 2;
            if (ota_vod[middle] < vod) low = middle;
            else high = middle;
        end
        return ota_vid[low] + (ota_vid[high] - ota_vid[low]) * (vod - ota_vod[low]) / (ota_vod[high] - ota_vod[low]);
    endfunction

    // flip: vout + vid(vout) / beta = vs, the gain shrinking with the bias
    function automatic real flip(input real sampled, input real strength);
        real low, high, middle;
        low = -vdd;
        high = vdd;
        for (int k = 0; k < 60; k++) begin
            middle = (low + high) / 2.0;
            if (middle + ota_input(middle) / (feedback_factor * strength) > sampled) high = middle;
            else low = middle;
        end
        return (low + high) / 2.0;
    endfunction

    // slew to within slew * tau of the target, then exponential
    function automatic real settle(input real target, input real elapsed, input real strength);
        real step, time_constant, rate, linear_from, slewing;
        time_constant = tau / strength;
        rate = slew * strength;
        step = target;
        if ((step > 0 ? step : -step) <= rate * time_constant) return target - step * $exp(-elapsed / time_constant);
        slewing = ((step > 0 ? step : -step) - rate * time_constant) / rate;
        if (elapsed < slewing) return (step > 0 ? 1.0 : -1.0) * rate * elapsed;
        linear_from = rate * time_constant * (step > 0 ? 1.0 : -1.0);
        return target - linear_from * $exp(-(elapsed - slewing) / time_constant);
    endfunction

    // one cycle: sample, flip and settle in hold, reset in ph1
    real sampled, target, hold_start, strength, differential, common;
    logic holding, held;

    initial begin
        holding = 1'b0;
        held = 1'b0;
        differential = 0.0;
    end

    always @(negedge clk) begin
        if (powered) begin
            #(clock_delay);
            sampled = track(input_now, input_slope());
            #(advance + nonoverlap);
            strength = bias() > 0.05 ? bias() : 0.05;
            target = flip(sampled, strength);
            if (noise != 0.0) target += ota_noise * gaussian();
            hold_start = $realtime;
            holding = 1'b1;
        end
    end

    // the next stage takes the output when ph2a falls, and the reset switch closes in ph1
    always @(posedge clk) begin
        #(clock_delay);
        if (holding) begin
            differential = settle(target, $realtime - hold_start, strength);
            held = 1'b1;
        end
        #(advance + nonoverlap);
        holding = 1'b0;
        held = 1'b0;
        differential = 0.0;
    end

    always begin
        #(output_step);
        if (holding && !held) differential = settle(target, $realtime - hold_start, strength);
    end

    // common mode, held at vcm by the cmfb preset
    always @* common = preset ? vcm : vcm + cm_offset;

    assign outp = powered ? common + differential / 2.0 : 0.0;
    assign outn = powered ? common - differential / 2.0 : 0.0;

endmodule
