// Replays the channel deck's stimulus on the real-number model and records hold and flag.
`timescale 1ns/1ps

module model_replay;

  localparam real INPUT_STEP_NS = 0.1;  // update step of the input ramps
  localparam real RECORD_NS = 0.2;      // row spacing of the record, as the deck's

  real  in_v = 0.3;
  wire real hold;
  logic flag, cal_done;
  logic phi1 = 1'b0, phi2 = 1'b0;
  logic rst, sel_long, pd;  // unknown until the stimulus sets them at time 0, so pd's first level is an edge

  morpeak_channel dut (
    .in       (in_v),
    .hold     (hold),
    .flag     (flag),
    .cal_done (cal_done),
    .phi1     (phi1),
    .phi2     (phi2),
    .rst      (rst),
    .sel_long (sel_long),
    .pd       (pd)
  );

  // CLOCKS
  // Two phases as the deck's sources give them, timed at half swing.
  initial begin
    #0.55;
    forever begin
      phi1 = 1'b1;
      #4.0 phi1 = 1'b0;
      #6.0;
    end
  end

  initial begin
    #5.55;
    forever begin
      phi2 = 1'b1;
      #4.0 phi2 = 1'b0;
      #6.0;
    end
  end

  // STIMULUS
  // Lines of the file: "in TIME VOLTS" for the input's corners, "rst|sel_long|pd TIME LEVEL" for the
  // strobes' half-swing crossings, and "stop TIME", all times in ns and in rising order.
  real   input_times[$], input_volts[$];
  real   strobe_times[$];
  int    strobe_pins[$];    // 0 rst, 1 sel_long, 2 pd; Icarus cannot compare strings held in a queue
  int    strobe_levels[$];
  real   stop_ns = -1.0;

  task automatic read_stimulus();
    string path, line, name;
    real   time_ns, value;
    int    file, fields, number;

    if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "model_replay: no +stimulus=PATH");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model_replay: cannot open %s", path);
    number = 0;
    while ($fgets(line, file)) begin
      number++;
      fields = $sscanf(line, "%s %f %f", name, time_ns, value);
      if (fields <= 0) continue;
      if (name == "stop" && fields == 2) stop_ns = time_ns;
      else if (name == "in" && fields == 3) begin
        input_times.push_back(time_ns);
        input_volts.push_back(value);
      end else if ((name == "rst" || name == "sel_long" || name == "pd") && fields == 3) begin
        strobe_pins.push_back(name == "rst" ? 0 : name == "sel_long" ? 1 : 2);
        strobe_times.push_back(time_ns);
        strobe_levels.push_back(value > 0.5);
      end else $fatal(1, "model_replay: %s line %0d is not understood: %s", path, number, line);
    end
    $fclose(file);
    if (stop_ns <= 0.0 || input_times.size() < 2) $fatal(1, "model_replay: %s gives no stop time or no input", path);
  endtask

  // The corners are walked in time order, so each lookup starts from the last one.
  int corner = 1;

  function automatic real input_at(input real time_ns);
    while (corner < input_times.size() && time_ns >= input_times[corner]) corner++;
    if (corner >= input_times.size()) return input_volts[input_volts.size() - 1];
    return input_volts[corner - 1] + (input_volts[corner] - input_volts[corner - 1]) * (time_ns - input_times[corner - 1]) / (input_times[corner] - input_times[corner - 1]);
  endfunction

  // RECORD
  string record_path;
  int    record;
  real   next_in;

  initial begin
    read_stimulus();
    if (!$value$plusargs("record=%s", record_path)) $fatal(1, "model_replay: no +record=PATH");
    record = $fopen(record_path, "w");
    if (record == 0) $fatal(1, "model_replay: cannot write %s", record_path);
    $fdisplay(record, "time hold flag");

    fork
      foreach (strobe_times[i]) begin
        if (strobe_times[i] > $realtime) #(strobe_times[i] - $realtime);
        case (strobe_pins[i])
          0:       rst = strobe_levels[i];
          1:       sel_long = strobe_levels[i];
          default: pd = strobe_levels[i];
        endcase
      end
      begin
        in_v = input_at(0.0);
        while ($realtime < stop_ns) begin
          #(INPUT_STEP_NS);
          next_in = input_at($realtime);
          if (next_in != in_v) in_v = next_in;
        end
      end
      begin
        while ($realtime <= stop_ns) begin
          $fdisplay(record, "%.8e %.6e %0d", $realtime * 1.0e-9, hold, flag === 1'b1);
          #(RECORD_NS);
        end
      end
    join
    $fclose(record);
    $display("trim code %0d", dut.code);
    $finish;
  end

endmodule
