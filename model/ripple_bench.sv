// -----------------------------------------------------------------------------
// ripple_bench.sv    Model record under supply ripple in sleep
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module ripple_bench;

  localparam real PI       = 3.141592653589793;
  localparam real SETTLE_US = 20.0;

  real        vdd;
  logic [3:0] trim_sl = 4'd8;
  logic [3:0] trim_vm = 4'd8;
  logic       iso = 1'b1, reg_en = 1'b1, sw_on = 1'b1;
  real        vm, vsl, idd_ua, iref_ua;
  logic       loops_ready;

  zebret_model dut (.*);

  real    vdd_dc, amplitude, frequency, length_us, sample_ns, start_ns;
  string  record;
  integer file;

  initial begin
    if (!$value$plusargs("record=%s", record)) $fatal(1, "no +record file");
    if (!$value$plusargs("vdd=%f", vdd_dc)) $fatal(1, "no +vdd");
    if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "no +amplitude");
    if (!$value$plusargs("frequency=%f", frequency)) $fatal(1, "no +frequency");
    if (!$value$plusargs("length_us=%f", length_us)) $fatal(1, "no +length_us");
    if (!$value$plusargs("sample_ns=%f", sample_ns)) $fatal(1, "no +sample_ns");
    vdd = vdd_dc;
  end

  // supply ripple, 1 ns steps
  always #1 vdd = vdd_dc + amplitude * $sin(2.0 * PI * frequency * $realtime * 1e-9);

  initial begin
    #0;
    file = $fopen(record, "w");
    if (file == 0) $fatal(1, "cannot open %s", record);

    wait (loops_ready === 1'b1);
    sw_on = 1'b0;
    #(SETTLE_US * 1000.0);

    start_ns = $realtime;
    while ($realtime - start_ns < length_us * 1000.0) begin
      $fwrite(file, "%.3f %.9f %.9f %.9f\n", $realtime, vdd, vm, vsl);
      #(sample_ns);
    end
    $fclose(file);
    $finish;
  end

endmodule
