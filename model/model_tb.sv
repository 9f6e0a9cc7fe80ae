// ----------------------------------------------------------------------------
// model_tb.sv : stimulus and record of the real-number model
// ----------------------------------------------------------------------------
// The model is driven through the electrode pair from a differential source
// and a common-mode source, and each model step is written to the record
// as time, vin, vout, ready, pd, vpin and iin. The plusarg +case names the
// stimulus. With +average=1 the record holds one line a chopper period,
// each value its mean over the period. Fitted parameters come in by
// defparam from the file model_parameters.svh when the macro FITTED is
// defined. STEP sets the step of the model and the electrodes alike.
//
//   case      differential source             common-mode source
//   gain      +1 mV, -1 mV from 1.425 ms      none
//   wake      +5 mV, +4 mV from 2.4 ms        none
//   dm50      AMPLITUDE at 50 Hz              none
//   cm50      none                            AMPLITUDE at 50 Hz
//   sine      AMPLITUDE at FREQUENCY          none
//   file      from +source=FILE, t and vin    none
`timescale 1ns/1ps

module model_tb #(
    parameter real STEP               = 0.5e-6,   // s, source and record step
    parameter real VDD                = 1.2,
    parameter real VCM                = 0.45,
    parameter real ELECTRODE_MISMATCH = 0.0,      // on R and C alike
    parameter real PD_FALL            = 20e-6     // s
);

    localparam real PI = 3.141592653589793;
    localparam int  GAIN = 0, WAKE = 1, DM50 = 2, CM50 = 3, SINE = 4, FILE = 5;

    real  sp, sn, inp, inn, outp, outn;
    real  vdd_pin = VDD;
    real  vss_pin = 0.0;
    real  vcm_pin = VCM;
    logic clk     = 1'b0;
    logic pd      = 1'b1;
    wire  ready;

    int    stimulus = GAIN;
    string case_name;
    string record_name;
    string source_name;
    real   stop;
    real   amplitude;
    real   frequency;
    int    record;
    int    source;
    real   source_time [$];
    real   source_value[$];

    riegel_model #(
        .STEP  (STEP)
    ) dut (
        .VDD   (vdd_pin),
        .VSS   (vss_pin),
        .INP   (inp),
        .INN   (inn),
        .OUTP  (outp),
        .OUTN  (outn),
        .VCM   (vcm_pin),
        .CLK   (clk),
        .PD    (pd),
        .READY (ready)
    );

    electrode #(
        .MISMATCH (ELECTRODE_MISMATCH),
        .STEP     (STEP)
    ) electrodes (
        .SP       (sp),
        .SN       (sn),
        .CHARGE_P (dut.input_charge_p),
        .CHARGE_N (dut.input_charge_n),
        .INP      (inp),
        .INN      (inn)
    );

`ifdef FITTED
    `include "model_parameters.svh"
`endif

    // ------------------------------------------------------------------------
    // Sources
    // ------------------------------------------------------------------------
    always #50_000 clk = ~clk;

    // linear between the file's points, searched on from the last call,
    // because time only rises
    int cursor = 0;

    function automatic real from_file(input real t);
        if (t <= source_time[0]) return source_value[0];
        while (cursor + 1 < source_time.size() && source_time[cursor + 1] < t) cursor++;
        if (cursor + 1 == source_time.size()) return source_value[cursor];
        return source_value[cursor] + (source_value[cursor + 1] - source_value[cursor])
                                      * (t - source_time[cursor]) / (source_time[cursor + 1] - source_time[cursor]);
    endfunction

    task automatic sources();
        real t, vd, vc;
        t  = $realtime * 1.0e-9;
        vd = 0.0;
        vc = 0.0;
        case (stimulus)
            GAIN:  vd = (t < 1.425e-3) ? 1e-3 : -1e-3;
            WAKE:  vd = (t < 2.4e-3)   ? 5e-3 :  4e-3;
            DM50:  vd = amplitude * $sin(2.0 * PI * 50.0 * t);
            CM50:  vc = amplitude * $sin(2.0 * PI * 50.0 * t);
            SINE:  vd = amplitude * $sin(2.0 * PI * frequency * t);
            FILE:  vd = from_file(t);
        endcase
        sp = VCM + vc + vd / 2.0;
        sn = VCM + vc - vd / 2.0;
        pd = (t < PD_FALL);
    endtask

    always #(STEP * 1.0e9) sources();

    // ------------------------------------------------------------------------
    // Record
    // ------------------------------------------------------------------------
    localparam real PERIOD = 100e-6;

    int  average   = 0;
    real span      = 0.0;
    real sum_vin   = 0.0;
    real sum_vout  = 0.0;
    real sum_vpin  = 0.0;
    real sum_iin   = 0.0;
    real t_step    = 0.0;

    // Each model value holds over the step that it ends, as the model's
    // implicit steps take it.
    always @(dut.stepped) begin : recording
        real t, dt, iin;
        t   = $realtime * 1.0e-9;
        iin = (dut.input_current_p - dut.input_current_n) / 2.0;
        if (record && !average)
            $fwrite(record, "%.9e %.9e %.9e %0d %0d %.9e %.9e\n", t, sp - sn, outp - outn,
                    ready === 1'b1, pd === 1'b1, inp - inn, iin);
        if (record && average && t > t_step) begin
            dt        = t - t_step;
            span     += dt;
            sum_vin  += (sp - sn) * dt;
            sum_vout += (outp - outn) * dt;
            sum_vpin += (inp - inn) * dt;
            sum_iin  += iin * dt;
            if (span > PERIOD * (1.0 - 1.0e-6)) begin
                $fwrite(record, "%.9e %.9e %.9e %0d %0d %.9e %.9e\n", t - span / 2.0, sum_vin / span,
                        sum_vout / span, ready === 1'b1, pd === 1'b1, sum_vpin / span, sum_iin / span);
                span     = 0.0;
                sum_vin  = 0.0;
                sum_vout = 0.0;
                sum_vpin = 0.0;
                sum_iin  = 0.0;
            end
        end
        t_step = t;
    end

    initial begin
        real   t, value;
        string line;
        if (!$value$plusargs("case=%s", case_name))      case_name   = "gain";
        if (!$value$plusargs("record=%s", record_name))  record_name = "model.txt";
        if (!$value$plusargs("stop=%f", stop))           stop        = 2.1e-3;
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude   = 1e-3;
        if (!$value$plusargs("frequency=%f", frequency)) frequency   = 10.0;
        if (!$value$plusargs("average=%d", average))     average     = 0;
        // Icarus reads a string only in static code, so the case becomes a number here
        if      (case_name == "gain") stimulus = GAIN;
        else if (case_name == "wake") stimulus = WAKE;
        else if (case_name == "dm50") stimulus = DM50;
        else if (case_name == "cm50") stimulus = CM50;
        else if (case_name == "sine") stimulus = SINE;
        else if (case_name == "file") stimulus = FILE;
        else $fatal(1, "unknown case %s", case_name);
        if (stimulus == FILE) begin
            if (!$value$plusargs("source=%s", source_name)) $fatal(1, "case file needs +source=FILE");
            source = $fopen(source_name, "r");
            if (!source) $fatal(1, "cannot read %s", source_name);
            // lines that start with # are comments, any other line holds t and vin
            while ($fgets(line, source)) begin
                if (line.len() == 0 || line[0] == "#") continue;
                if ($sscanf(line, "%f %f", t, value) != 2) $fatal(1, "%s: unreadable line %s", source_name, line);
                source_time.push_back(t);
                source_value.push_back(value);
            end
            $fclose(source);
            if (source_time.size() < 2) $fatal(1, "%s holds fewer than two points", source_name);
        end
        record = $fopen(record_name, "w");
        if (!record) $fatal(1, "cannot write %s", record_name);
        $fwrite(record, "time vin vout ready pd vpin iin\n");
        sources();
        // half a step more, so the model's step at the stop time is recorded
        #((stop + STEP / 2.0) * 1.0e9);
        $fclose(record);
        record = 0;
        $finish;
    end

endmodule
