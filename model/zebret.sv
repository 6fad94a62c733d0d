// -----------------------------------------------------------------------------
// zebret.sv    Real-number model of the retention rails
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module zebret_model (
  input  real        vdd,          // supply, V
  input  logic [3:0] trim_sl,      // footer rail code
  input  logic [3:0] trim_vm,      // header rail code
  input  logic       iso,
  input  logic       reg_en,
  input  logic       sw_on,
  output real        vm,           // header rail, V
  output real        vsl,          // footer rail, V
  output logic       loops_ready,  // reg_en has been high long enough for bias and loops to settle
  output real        idd_ua,       // supply current, uA
  output real        iref_ua       // reference current into VREF (ladder), uA
);

  // Corner parameters, written by the model bench
  `include "zebret_params.svh"

  localparam real CODE_CENTER = 8.0;
  localparam real PI          = 3.141592653589793;

  // ---------------------------------------------------------------------------
  // Supply split at the ripple pole
  // ---------------------------------------------------------------------------
  // The slow part of the supply moves the rails by the DC line slope, the fast
  // part by the high-frequency coupling. The pole is updated at STEP_NS.

  real vdd_slow = VDD_NOMINAL;
  real vdd_fast;

  always #(STEP_NS) vdd_slow = vdd_slow + (vdd - vdd_slow) * (1.0 - $exp(-2.0 * PI * RIPPLE_POLE_HZ * STEP_NS * 1e-9));

  assign vdd_fast = vdd - vdd_slow;

  // ---------------------------------------------------------------------------
  // Regulated rails
  // ---------------------------------------------------------------------------

  real vsl_regulated, vm_regulated;

  assign vsl_regulated = VSL_CENTER
                       + VSL_STEP * ($itor(trim_sl) - CODE_CENTER)
                       + VSL_LINE * (vdd_slow - VDD_NOMINAL)
                       + VSL_RIPPLE * vdd_fast;

  assign vm_regulated  = VM_CENTER
                       + VM_STEP * ($itor(trim_vm) - CODE_CENTER)
                       + VM_LINE * (vdd_slow - VDD_NOMINAL)
                       + VM_RIPPLE * vdd_fast;

  // ---------------------------------------------------------------------------
  // Loop readiness
  // ---------------------------------------------------------------------------

  realtime enabled_at = 0.0;

  always @(reg_en) if (reg_en === 1'b1) enabled_at = $realtime;

  always #(STEP_NS) loops_ready = (reg_en === 1'b1) && ($realtime - enabled_at >= LOOPS_READY_NS);

  // ---------------------------------------------------------------------------
  // Rail targets and time constants by state
  // ---------------------------------------------------------------------------
  // Switches closed: full rails. Switches open with the loops ready: the
  // regulated rails. Switches open without the loops: the rails float, and
  // leakage draws both toward mid-supply.

  real vm_target, vsl_target, vm_tau_ns, vsl_tau_ns;

  always @* begin
    if (sw_on === 1'b1) begin
      vm_target  = vdd;
      vsl_target = 0.0;
      vm_tau_ns  = VM_WAKE_NS;
      vsl_tau_ns = VSL_WAKE_NS;
    end else if (loops_ready) begin
      vm_target  = vm_regulated;
      vsl_target = vsl_regulated;
      vm_tau_ns  = VM_ENTRY_NS;
      vsl_tau_ns = VSL_ENTRY_NS;
    end else begin
      vm_target  = 0.5 * vdd;
      vsl_target = 0.5 * vdd;
      vm_tau_ns  = FLOAT_NS;
      vsl_tau_ns = FLOAT_NS;
    end
  end

  // ---------------------------------------------------------------------------
  // Rail state
  // ---------------------------------------------------------------------------

  real vm_state  = 1.8;
  real vsl_state = 0.0;

  always #(STEP_NS) begin
    vm_state  = vm_state  + (vm_target  - vm_state)  * (1.0 - $exp(-STEP_NS / vm_tau_ns));
    vsl_state = vsl_state + (vsl_target - vsl_state) * (1.0 - $exp(-STEP_NS / vsl_tau_ns));
  end

  assign vm  = vm_state;
  assign vsl = vsl_state;

  // ---------------------------------------------------------------------------
  // Supply and reference currents
  // ---------------------------------------------------------------------------
  // With iso low the clocked periphery is not gated, which adds
  // IDD_UNISOLATED_UA in every state.

  real idd_state_ua;

  always @* begin
    if (reg_en !== 1'b1)
      idd_state_ua = IDD_ACTIVE_UA;
    else if (sw_on === 1'b1)
      idd_state_ua = IDD_SETTLE_UA;
    else
      idd_state_ua = IDD_RETAIN_UA;
  end

  assign idd_ua  = idd_state_ua + ((iso === 1'b1) ? 0.0 : IDD_UNISOLATED_UA);
  assign iref_ua = (reg_en === 1'b1) ? IREF_ON_UA : IREF_OFF_UA;

endmodule
