// ============================================================================
// hall_channel_model.sv  real-number model of the Hall channel
// ============================================================================

`timescale 1ns / 1ps

module hall_channel_model (
    input  logic chop,
    output logic dclk,
    output logic dout
);

    // ------------------------------------------------------------------------
    // Parameters, overridden by +params=FILE and plusargs
    // ------------------------------------------------------------------------
    real field_mt               = 100.0;
    real field2_mt              = 0.0;     // field from bit step_bit on
    integer step_bit            = -1;      // -1: no field step
    real offset_mv              = 0.0;     // plate bridge offset at plate_ma, -offset in orientation A
    real sensitivity            = 110.0;   // V/(A T)
    real plate_ma               = 1.0;
    real iplate_a_ma            = 0.0;     // orientation currents, 0: plate_ma
    real iplate_b_ma            = 0.0;
    real iplate_c_ma            = 0.0;
    real iplate_d_ma            = 0.0;
    real dv_mv                  = 22.0;    // VREFP - VREFN
    real temp_c                 = 27.0;

    real cs1_pf                 = 4.0;
    real cf1_pf                 = 4.0;
    real c2s_pf                 = 0.5;
    real cd2_pf                 = 1.0;
    real cf2_pf                 = 0.5;
    real set_mismatch           = 0.0;     // gain of set A over set B, less 1
    real front_offset_uv        = 0.0;     // plate drive and first integrator, at the plate

    real ota1_gain              = 1.0e4;
    real ota1_tau_ns            = 10.0;
    real ota1_slew_v_us         = 1.0e3;
    real ota1_swing_v           = 1.0;
    real ota1_swing_pos_v       = 0.0;     // 0: the symmetric swing holds
    real ota1_swing_neg_v       = 0.0;
    real ota2_gain              = 1.0e4;
    real ota2_tau_ns            = 10.0;
    real ota2_slew_v_us         = 1.0e3;
    real ota2_swing_v           = 1.0;
    real ota2_swing_pos_v       = 0.0;
    real ota2_swing_neg_v       = 0.0;
    real transfer_ns            = 490.0;   // phase less the gap

    real comparator_offset_mv   = 0.0;
    real comparator_hysteresis_mv = 0.0;

    real ota1_noise_white_nv    = 0.0;     // input-referred, nV/sqrt(Hz)
    real ota1_noise_corner_hz   = 0.0;
    real ktc_scale              = 1.0;     // 0 turns every kT/C sample off
    integer noise               = 1;       // 0 turns every noise source off
    integer chop_held           = 0;       // 1 holds CHOP high for the run

    integer seed                = 1;
    integer count               = 512;
    string  bits_path           = "";
    string  params_path         = "";

    localparam real PHASE_NS   = 500.0;
    localparam real GAP_NS     = 6.5;
    localparam real DOUT_NS    = 3.0;
    localparam real CHOP_NS    = 20.0;
    localparam real START_NS   = 6000.0;
    localparam real RECORD_NS  = 20000.0;
    localparam real BOLTZMANN  = 1.380649e-23;

    // ------------------------------------------------------------------------
    // Seeded Gaussian source
    // ------------------------------------------------------------------------
    longint unsigned state = 64'h9E3779B97F4A7C15;

    function automatic real uniform();
        state ^= state >> 12;
        state ^= state << 25;
        state ^= state >> 27;
        return (real'((state * 64'h2545F4914F6CDD1D) >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * 3.14159265358979 * uniform());
    endfunction

    // ------------------------------------------------------------------------
    // Flicker noise as a bank of first-order processes, one an octave
    // ------------------------------------------------------------------------
    localparam int OCTAVES = 16;
    real flicker_state [OCTAVES];
    real flicker_pole  [OCTAVES];
    real flicker_drive [OCTAVES];

    // Lorentzians of equal variance sigma^2, one an octave, sum to a density
    // of sigma^2 / (ln 2 f); sigma^2 = white^2 corner ln 2 gives white^2
    // corner / f from 10 Hz to a few hundred kHz.
    task automatic flicker_setup(input real white, input real corner_hz);
        real sigma;
        sigma = white * $sqrt(corner_hz * $ln(2.0));
        for (int i = 0; i < OCTAVES; i++) begin
            flicker_pole[i]  = $exp(-2.0 * 3.14159265358979 * 10.0 * (2.0 ** i) * PHASE_NS * 1e-9);
            flicker_drive[i] = sigma * $sqrt(1.0 - flicker_pole[i] * flicker_pole[i]);
            flicker_state[i] = sigma * gaussian();
        end
    endtask

    function automatic real flicker_sample();
        real total;
        total = 0.0;
        for (int i = 0; i < OCTAVES; i++) begin
            flicker_state[i] = flicker_pole[i] * flicker_state[i] + flicker_drive[i] * gaussian();
            total += flicker_state[i];
        end
        return total;
    endfunction

    // ------------------------------------------------------------------------
    // Switched-capacitor integrator with finite gain, settling and limits
    // ------------------------------------------------------------------------
    // One transfer of the charge Q onto Cf: a virtual-ground error of y / A
    // leaks the held charge and scales the step. charge_v is Q / Cf, and
    // load is the whole input capacitance over Cf.
    function automatic real integrate(input real held, input real charge_v, input real load,
                                      input real gain, input real tau_ns,
                                      input real slew_v_us, input real high_v, input real low_v);
        real beta_loss, pole, target, step, left, slew_v_ns, slew_ns;
        beta_loss = 1.0 + (1.0 + load) / gain;
        pole      = (1.0 + 1.0 / gain) / beta_loss;
        target    = pole * held + charge_v / beta_loss;
        step      = target - held;

        // slewing until the step left is within slew * tau, then settling
        slew_v_ns = slew_v_us * 1e-3;
        if ($abs(step) <= slew_v_ns * tau_ns)
            left = step * $exp(-transfer_ns / tau_ns);
        else begin
            slew_ns = $abs(step) / slew_v_ns - tau_ns;
            if (slew_ns >= transfer_ns)
                left = step - (step > 0 ? 1.0 : -1.0) * slew_v_ns * transfer_ns;
            else
                left = (step > 0 ? 1.0 : -1.0) * slew_v_ns * tau_ns
                       * $exp(-(transfer_ns - slew_ns) / tau_ns);
        end

        target = target - left;
        if (target > high_v)
            target = high_v;
        if (target < low_v)
            target = low_v;
        return target;
    endfunction

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------
    task automatic read_params(input string path);
        integer file, status, line_number;
        string  name, text;
        real    value;
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error: cannot open %s", path);
            $fatal(1);
        end
        line_number = 0;
        while (!$feof(file)) begin
            status = $fgets(text, file);
            if (status == 0)
                break;
            line_number++;
            if (text.len() <= 1 || text[0] == "#")
                continue;
            status = $sscanf(text, "%s %f", name, value);
            if (status != 2) begin
                $display("error: line %0d of %s is not 'name value'", line_number, path);
                $fatal(1);
            end
            set_param(name, value);
        end
        $fclose(file);
    endtask

    // Icarus 13 mishandles a case on strings with several labels, so the
    // names are compared one by one
    task automatic set_param(input string name, input real value);
        if      (name == "field_mt"                ) field_mt = value;
        else if (name == "offset_mv"               ) offset_mv = value;
        else if (name == "plate_ma"                ) plate_ma = value;
        else if (name == "iplate_a_ma"             ) iplate_a_ma = value;
        else if (name == "iplate_b_ma"             ) iplate_b_ma = value;
        else if (name == "iplate_c_ma"             ) iplate_c_ma = value;
        else if (name == "iplate_d_ma"             ) iplate_d_ma = value;
        else if (name == "dv_mv"                   ) dv_mv = value;
        else if (name == "temp_c"                  ) temp_c = value;
        else if (name == "cs1_pf"                  ) cs1_pf = value;
        else if (name == "cf1_pf"                  ) cf1_pf = value;
        else if (name == "c2s_pf"                  ) c2s_pf = value;
        else if (name == "cd2_pf"                  ) cd2_pf = value;
        else if (name == "cf2_pf"                  ) cf2_pf = value;
        else if (name == "set_mismatch"            ) set_mismatch = value;
        else if (name == "front_offset_uv"         ) front_offset_uv = value;
        else if (name == "ota1_swing_pos_v"        ) ota1_swing_pos_v = value;
        else if (name == "ota1_swing_neg_v"        ) ota1_swing_neg_v = value;
        else if (name == "ota2_swing_pos_v"        ) ota2_swing_pos_v = value;
        else if (name == "ota2_swing_neg_v"        ) ota2_swing_neg_v = value;
        else if (name == "ota1_gain"               ) ota1_gain = value;
        else if (name == "ota1_tau_ns"             ) ota1_tau_ns = value;
        else if (name == "ota1_slew_v_us"          ) ota1_slew_v_us = value;
        else if (name == "ota1_swing_v"            ) ota1_swing_v = value;
        else if (name == "ota2_gain"               ) ota2_gain = value;
        else if (name == "ota2_tau_ns"             ) ota2_tau_ns = value;
        else if (name == "ota2_slew_v_us"          ) ota2_slew_v_us = value;
        else if (name == "ota2_swing_v"            ) ota2_swing_v = value;
        else if (name == "transfer_ns"             ) transfer_ns = value;
        else if (name == "comparator_offset_mv"    ) comparator_offset_mv = value;
        else if (name == "comparator_hysteresis_mv") comparator_hysteresis_mv = value;
        else if (name == "ota1_noise_white_nv"     ) ota1_noise_white_nv = value;
        else if (name == "ota1_noise_corner_hz"    ) ota1_noise_corner_hz = value;
        else if (name == "ktc_scale"               ) ktc_scale = value;
        // figures that the reading and the cross-checks use, not the loop
        else if (name == "plate_mean_ma" || name == "dv_mean_mv" || name == "ota1_noise_uvrms") ;
        else begin
            $display("error: unknown parameter %s", name);
            $fatal(1);
        end
    endtask

    // ------------------------------------------------------------------------
    // Loop, one phase a step
    // ------------------------------------------------------------------------
    real y1, y2, y1_peak, y2_peak;
    real field_now_mt, offset_v, dv_v, ktc_v, ota1_white_v, sampled, set_gain, sampled_next;
    real front_offset_v, ota1_high, ota1_low, ota2_high, ota2_low, ota1_input_nv;
    real orientation_ma [4];
    integer decision, decision_next, ones, written, phase, file, sampling;
    logic slot_a_chop, slot_b_chop, chop_level;

    // Orientations C and D reverse the current of A and B, so the Hall
    // voltage and the plate offset both change sign. offset_mv holds at
    // plate_ma and scales with each orientation's own current.
    function automatic real plate_sample(input int orientation);
        real current_ma, hall_v, plate_offset_v, polarity;
        current_ma     = orientation_ma[orientation];
        hall_v         = sensitivity * field_now_mt * 1e-3 * current_ma * 1e-3;
        plate_offset_v = offset_v * (current_ma / plate_ma);
        polarity       = (orientation >= 2) ? -1.0 : 1.0;
        return polarity * (hall_v + ((orientation % 2 == 0) ? -plate_offset_v : plate_offset_v));
    endfunction

    initial begin
        dclk = 1'b0;
        dout = 1'b0;

        if ($value$plusargs("params=%s", params_path))
            read_params(params_path);
        void'($value$plusargs("field_mt=%f", field_mt));
        void'($value$plusargs("field2_mt=%f", field2_mt));
        void'($value$plusargs("step_bit=%d", step_bit));
        void'($value$plusargs("offset_mv=%f", offset_mv));
        void'($value$plusargs("set_mismatch=%f", set_mismatch));
        void'($value$plusargs("ota1_gain=%f", ota1_gain));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("noise=%d", noise));
        void'($value$plusargs("count=%d", count));
        void'($value$plusargs("bits=%s", bits_path));
        void'($value$plusargs("chop=%d", chop_held));

        state = 64'h9E3779B97F4A7C15 ^ (longint'(seed) * 64'hBF58476D1CE4E5B9);
        for (int i = 0; i < 8; i++)
            void'(uniform());

        if (plate_ma <= 0.0) begin
            $display("error: plate_ma must be positive");
            $fatal(1);
        end
        orientation_ma[0] = (iplate_a_ma != 0.0) ? iplate_a_ma : plate_ma;
        orientation_ma[1] = (iplate_b_ma != 0.0) ? iplate_b_ma : plate_ma;
        orientation_ma[2] = (iplate_c_ma != 0.0) ? iplate_c_ma : plate_ma;
        orientation_ma[3] = (iplate_d_ma != 0.0) ? iplate_d_ma : plate_ma;

        field_now_mt = field_mt;
        offset_v = offset_mv * 1e-3;
        dv_v     = dv_mv * 1e-3;
        front_offset_v = front_offset_uv * 1e-6;
        ota1_high = (ota1_swing_pos_v != 0.0) ? ota1_swing_pos_v : ota1_swing_v;
        ota1_low  = (ota1_swing_neg_v != 0.0) ? ota1_swing_neg_v : -ota1_swing_v;
        ota2_high = (ota2_swing_pos_v != 0.0) ? ota2_swing_pos_v : ota2_swing_v;
        ota2_low  = (ota2_swing_neg_v != 0.0) ? ota2_swing_neg_v : -ota2_swing_v;

        if (noise == 0) begin
            ktc_scale           = 0.0;
            ota1_noise_white_nv = 0.0;
        end

        // kT/C of the sampling and the transfer, both sides, referred to
        // the plate
        ktc_v = ktc_scale * $sqrt(4.0 * BOLTZMANN * (temp_c + 273.15) / (cs1_pf * 1e-12));

        // .noise refers OTA1's noise to the plate side of Cs1 through the
        // noise gain (Cs1 + Cf1) / Cs1. A transfer keeps the summing node's
        // own noise, at the end of the transfer, within the noise bandwidth
        // of the settling.
        ota1_input_nv = ota1_noise_white_nv * cs1_pf / (cs1_pf + cf1_pf);
        ota1_white_v  = ota1_input_nv * 1e-9 * $sqrt(1.0 / (4.0 * ota1_tau_ns * 1e-9));
        flicker_setup(ota1_input_nv * 1e-9, ota1_noise_corner_hz);

        file = 0;
        if (bits_path != "") begin
            file = $fopen(bits_path, "w");
            if (file == 0) begin
                $display("error: cannot write %s", bits_path);
                $fatal(1);
            end
        end

        y1       = 0.0;
        y2       = 0.0;
        y1_peak  = 0.0;
        y2_peak  = 0.0;
        decision = -1;
        sampled  = 0.0;
        ones     = 0;
        written  = 0;
        phase    = 0;
        slot_a_chop = (chop_held != 0);
        slot_b_chop = (chop_held != 0);

        #(START_NS + GAP_NS);
        while (written < count) begin
            // phase k: DCLK high after the gap
            dclk = 1'b1;

            // The slot that is off takes CHOP, slot B in the even phases and
            // slot A in the odd ones. Only a driven 1 counts as high, so a
            // model run on its own keeps CHOP low.
            #(CHOP_NS);
            chop_level = (chop_held != 0) || (chop === 1'b1);
            if (phase % 2 == 0)
                slot_b_chop = chop_level;
            else
                slot_a_chop = chop_level;
            #(PHASE_NS - GAP_NS - CHOP_NS);

            // field step, sampled first in the phase that ends with bit
            // step_bit
            if (step_bit >= 0 && written >= step_bit && $realtime >= RECORD_NS)
                field_now_mt = field2_mt;

            // transfers of phase k: the set that sampled in phase k-1 with
            // the decision of phase k-1; y1 of phase k-1 into integrator 2
            set_gain     = (phase % 2 == 1) ? 1.0 + set_mismatch / 2.0 : 1.0 - set_mismatch / 2.0;
            if (phase % 2 == 0)
                sampling = slot_a_chop ? 2 : 0;
            else
                sampling = slot_b_chop ? 3 : 1;
            sampled_next = plate_sample(sampling) + ktc_v * gaussian();
            y2 = integrate(y2, (c2s_pf * y1 - cd2_pf * decision * dv_v) / cf2_pf,
                           (c2s_pf + cd2_pf) / cf2_pf,
                           ota2_gain, ota2_tau_ns, ota2_slew_v_us, ota2_high, ota2_low);
            y1 = integrate(y1, cs1_pf / cf1_pf * (set_gain * (sampled - decision * dv_v) + front_offset_v
                                                  + ota1_white_v * gaussian() + flicker_sample()),
                           cs1_pf / cf1_pf,
                           ota1_gain, ota1_tau_ns, ota1_slew_v_us, ota1_high, ota1_low);
            sampled = sampled_next;

            if ($abs(y1) > y1_peak) y1_peak = $abs(y1);
            if ($abs(y2) > y2_peak) y2_peak = $abs(y2);

            // decision in the gap, with the last decision's memory
            if (decision > 0)
                decision_next = (y2 * 1e3 > comparator_offset_mv - comparator_hysteresis_mv / 2.0) ? 1 : -1;
            else
                decision_next = (y2 * 1e3 > comparator_offset_mv + comparator_hysteresis_mv / 2.0) ? 1 : -1;

            // end of phase k: the decimator takes DOUT on the DCLK fall
            dclk = 1'b0;
            if ($realtime >= RECORD_NS && written < count) begin
                if (file != 0)
                    $fdisplay(file, "%0d", dout);
                ones += dout;
                written++;
            end
            decision = decision_next;
            #(DOUT_NS) dout = (decision > 0);
            #(GAP_NS - DOUT_NS);
            phase++;
        end

        if (file != 0)
            $fclose(file);
        $display("bits = %0d", written);
        $display("ones = %0d", ones);
        $display("y1_peak_v = %.6f", y1_peak);
        $display("y2_peak_v = %.6f", y2_peak);
        $finish(0);
    end

endmodule
