# ==============================================================================
# counter_power.py
# Gray counter and capture power of the routed logic
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import logic_flow  # noqa: E402
from logic_flow import NUMBER, RESULTS, FlowError  # noqa: E402

KIT_CELLS   = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd"
TYPICAL_LIB = KIT_CELLS / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_MODELS = [KIT_CELLS / "verilog" / "primitives.v", KIT_CELLS / "verilog" / "sky130_fd_sc_hd.v"]

# Comparator crossings in ramp counts from the end of a ramp reset. The reset
# crossing falls 24 counts into the reset window after a 32-count lead-in.
RESET_CROSSING = 56
CROSSING_SPREAD = 7
SIGNAL_CODES    = 97

MIN_ANNOTATED = 0.95

SIM_TIMEOUT_S   = 20 * 60
POWER_TIMEOUT_S = 10 * 60


# ------------------------------------------------------------------------------
# One conversion cycle in Icarus
# ------------------------------------------------------------------------------

# The routed netlist runs on the kit's functional cell models with a unit
# delay on every register, so the zero-delay clock tree can't race the data.
# Start is held high, so cycles run back to back, and the dump spans the
# second cycle from one rise of px_rst to the next, readout of the first
# cycle's words included.
TESTBENCH = """\
`timescale 1ns/1ps

module counter_power_tb;

  localparam int COLUMNS = {columns};

  logic               clk     = 1'b0;
  logic               rst_n   = 1'b0;
  logic               start   = 1'b0;
  logic               window  = 1'b0;
  logic [5:0]         trim_in = 6'd32;
  logic [COLUMNS-1:0] cmp     = '0;
  wire                px_rst, px_tx, ramp_rst, ramp_run;
  wire [10:0]         data;
  wire                overflow, early, valid;
  wire [$clog2(COLUMNS > 1 ? COLUMNS : 2)-1:0] column;

  adc_logic dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .start    (start),
    .window   (window),
    .trim_in  (trim_in),
    .cmp      (cmp),
    .px_rst   (px_rst),
    .px_tx    (px_tx),
    .az       (),
    .bs       (),
    .ramp_rst (ramp_rst),
    .ramp_run (ramp_run),
    .trim     (),
    .data     (data),
    .overflow (overflow),
    .early    (early),
    .valid    (valid),
    .column   (column)
  );

  always #5 clk = ~clk;

  // Ramp counts since the last ramp reset
  int ramp   = 0;
  bit signal = 1'b0;

  always @(posedge clk) begin
    if (ramp_rst)
      ramp <= 0;
    else if (ramp_run)
      ramp <= ramp + 1;
    if (px_rst)
      signal <= 1'b0;
    else if (px_tx)
      signal <= 1'b1;
  end

  function automatic int expected_code(input int index);
    return (index * 37) % {codes};
  endfunction

  // Comparators switch a third of a count after the clock, each column at
  // its own crossing
  always @(posedge clk) begin
    #3.3;
    for (int index = 0; index < COLUMNS; index++)
      cmp[index] <= ramp > {reset_crossing} + index % {spread}
                           + (signal ? expected_code(index) : 0);
  end

  // Words read out, checked against the crossings
  int words      = 0;
  int mismatches = 0;

  always @(posedge clk) begin
    if (valid) begin
      words++;
      if (data != 11'(expected_code(column)) || overflow || early)
        mismatches++;
    end
  end

  initial begin
    #25 rst_n = 1'b1;
    #20 start = 1'b1;
    @(posedge px_rst);
    @(posedge px_rst);
    $dumpfile("cycle.vcd");
    $dumpvars(0, dut);
    @(posedge px_rst);
    $dumpflush;
    $display("cycle done at %0t, words %0d, mismatches %0d", $time, words, mismatches);
    $finish;
  end

  initial begin
    #40000;
    $display("no conversion cycle");
    $fatal(1);
  end

endmodule
"""


def simulate(folder, netlist, columns, kit):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not installed")
    bench = folder / "counter_power_tb.sv"
    bench.write_text(TESTBENCH.format(columns=columns, reset_crossing=RESET_CROSSING,
                                      spread=CROSSING_SPREAD, codes=SIGNAL_CODES))
    image = folder / "counter_power_tb.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "counter_power_tb",
         "-o", str(image)] + [str(kit / path) for path in CELL_MODELS] + [str(netlist), str(bench)],
        cwd=folder, capture_output=True, text=True, timeout=SIM_TIMEOUT_S)
    if compiled.returncode != 0:
        raise FlowError(f"iverilog failed:\n{compiled.stderr[-3000:]}")
    run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True,
                         timeout=SIM_TIMEOUT_S)
    (folder / "vvp.log").write_text(run.stdout + run.stderr)
    done = re.search(r"^cycle done at \d+, words (\d+), mismatches (\d+)$", run.stdout, re.MULTILINE)
    if run.returncode != 0 or not done:
        raise FlowError(f"the gate-level cycle did not finish:\n{(run.stdout + run.stderr)[-3000:]}")
    words, mismatches = int(done.group(1)), int(done.group(2))
    if words < columns or mismatches:
        raise FlowError(f"the routed logic read {words} words, {mismatches} of them wrong")
    vcd = folder / "cycle.vcd"
    if not vcd.is_file():
        raise FlowError("no VCD written")
    return vcd


# ------------------------------------------------------------------------------
# Power in OpenSTA
# ------------------------------------------------------------------------------

# Counter cells, found from the netlist's structure rather than by name:
#   the Gray count registers (clocked by clk, and driving a capture bank),
#   the combinational cells that compute their next value,
#   every cell from the count registers up to the registers they reach
#     (count line buffers, the banks' hold multiplexers and capture
#     registers, and the slices' count gates, decoders and read registers),
#   the banks' hit registers and the gates that clock the banks.
# The sequencer's own registers (phase index, phase, window) and the clk tree
# are not counted, nor is the readout.
POWER_TCL = """\
read_liberty {typical_lib}
read_db {odb}
read_sdc {sdc}
read_spef {spef}
read_vcd -scope counter_power_tb/dut {vcd}
report_activity_annotation > annotation.rpt

# Cells are kept in dicts from full name to object, because the names hold
# brackets that get_cells would read as patterns.
proc by_name {{objects}} {{
  set found [dict create]
  foreach object $objects {{ dict set found [get_full_name $object] $object }}
  return $found
}}
proc add_cells {{counter cells {{skip {{}}}}}} {{
  foreach cell $cells {{
    set name [get_full_name $cell]
    if {{$name ne "" && ![dict exists $skip $name]}} {{ dict set counter $name $cell }}
  }}
  return $counter
}}
proc owned {{pins owners}} {{
  set kept {{}}
  foreach pin $pins {{
    if {{[dict exists $owners [get_full_name [$pin instance]]]}} {{ lappend kept $pin }}
  }}
  return $kept
}}

# Banks: the registers that clk does not reach
set registers [by_name [all_registers -cells]]
set clocked   [by_name [all_registers -clock clk -cells]]
set banks [dict create]
dict for {{name cell}} $registers {{
  if {{![dict exists $clocked $name]}} {{ dict set banks $name $cell }}
}}
set bank_clock [owned [all_registers -clock_pins] $banks]
set bank_clear [by_name [all_registers -async_pins]]
set bank_data {{}}
foreach pin [owned [all_registers -data_pins] $banks] {{
  if {{![dict exists $bank_clear [get_full_name $pin]]}} {{ lappend bank_data $pin }}
}}

# Count registers: clocked registers that start a path into a bank
set count [dict create]
foreach pin [get_fanin -to $bank_data -flat -startpoints_only] {{
  set owner [$pin instance]
  if {{[dict exists $clocked [get_full_name $owner]]}} {{ dict set count [get_full_name $owner] $owner }}
}}
if {{![dict size $count]}} {{ error "no clocked register drives a capture bank" }}
set count_data [owned [all_registers -data_pins] $count]
set count_out  [owned [all_registers -output_pins] $count]

set counter [dict merge $count $banks]
set counter [add_cells $counter [get_fanin -to $count_data -flat -only_cells] $registers]
set counter [add_cells $counter [get_fanout -from $count_out -flat -only_cells]]
set counter [add_cells $counter [get_fanin -to $bank_clock -flat -only_cells] $registers]

puts "count registers [dict size $count]"
puts "bank registers [dict size $banks]"
puts "counter cells [dict size $counter]"
report_power > design_power.rpt
report_power -instances [dict values $counter] -digits 6 > counter_power.rpt
"""


def parse_annotation(text):
    """Fraction of pins whose activity came from the VCD."""
    counts = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s+(\d+)\s*", line)
        if not match:
            raise FlowError(f"activity annotation: unparsed line '{line.strip()}'")
        counts[match.group(1)] = int(match.group(2))
    if "vcd" not in counts:
        raise FlowError("activity annotation: no pins annotated from the VCD")
    return counts["vcd"] / sum(counts.values())


def parse_instance_power(text):
    """Total power in W and row count of report_power -instances."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 4:
        raise FlowError("instance power: the report is empty")
    if (not re.fullmatch(r"\s*Internal\s+Switching\s+Leakage\s+Total\s*", lines[0])
            or not re.fullmatch(r"\s*Power\s+Power\s+Power\s+Power\s+\(Watts\)\s*", lines[1])
            or not re.fullmatch(r"\s*-+\s*", lines[2])):
        raise FlowError("instance power: unexpected table header")
    row = re.compile(rf"\s*({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+(\S+)\s*")
    total = 0.0
    for line in lines[3:]:
        match = row.fullmatch(line)
        if not match:
            raise FlowError(f"instance power: unparsed line '{line.strip()}'")
        internal, switching, leakage, summed = (float(match.group(index)) for index in range(1, 5))
        if abs(internal + switching + leakage - summed) > 1e-6 * abs(summed) + 1e-15:
            raise FlowError(f"instance power: '{match.group(5)}' does not add up")
        total += summed
    return total, len(lines) - 3


def parse_group_power(text):
    """Total power in W of each group of report_power, and of the whole logic."""
    groups = {}
    row = re.compile(rf"\s*(\w+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*")
    for line in text.splitlines():
        match = row.fullmatch(line)
        if match:
            groups[match.group(1)] = float(match.group(5))
    for group in ("Sequential", "Combinational", "Clock", "Total"):
        if group not in groups:
            raise FlowError(f"design power: no {group} row")
    return groups


def parse_counter_cells(log):
    found = re.findall(r"^counter cells (\d+)$", log, re.MULTILINE)
    if len(found) != 1:
        raise FlowError("power: no count of counter cells in the log")
    return int(found[0])


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise FlowError("SIGNOFF_DIR is unset")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is unset")
    kit = Path(os.environ["PDK_ROOT"])
    for path in [TYPICAL_LIB] + CELL_MODELS:
        if not (kit / path).is_file():
            raise FlowError(f"{kit / path} is missing")
    if not shutil.which("openroad"):
        raise FlowError("openroad is not installed")

    logic_flow.ensure_flow()
    routed = {name: RESULTS / f"6_final.{name}" for name in ("v", "odb", "sdc", "spef")}
    for path in routed.values():
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    columns = logic_flow.parse_columns(routed["v"].read_text())
    vcd = simulate(folder, routed["v"], columns, kit)

    script = folder / "counter_power.tcl"
    script.write_text(POWER_TCL.format(typical_lib=kit / TYPICAL_LIB, odb=routed["odb"], sdc=routed["sdc"],
                                       spef=routed["spef"], vcd=vcd))
    for name in ("annotation.rpt", "counter_power.rpt", "design_power.rpt"):
        (folder / name).unlink(missing_ok=True)
    run = subprocess.run(["openroad", "-no_init", "-threads", "1", "-exit", str(script)],
                         cwd=folder, capture_output=True, text=True, timeout=POWER_TIMEOUT_S)
    log = run.stdout + run.stderr
    (folder / "counter_power.log").write_text(log)
    if run.returncode != 0 or re.search(r"^(\[ERROR|Error)", log, re.MULTILINE):
        raise FlowError(f"OpenSTA power run failed:\n{log[-3000:]}")

    annotated = parse_annotation(logic_flow.read_required(folder / "annotation.rpt"))
    if annotated < MIN_ANNOTATED:
        raise FlowError(f"only {100 * annotated:.1f} % of pins took their activity from the VCD")
    counter_w, rows = parse_instance_power(logic_flow.read_required(folder / "counter_power.rpt"))
    cells = parse_counter_cells(log)
    if rows != cells:
        raise FlowError(f"the power report lists {rows} of {cells} counter cells")
    if not counter_w > 0:
        raise FlowError(f"the counter draws {counter_w:.3g} W")

    groups = parse_group_power(logic_flow.read_required(folder / "design_power.rpt"))

    print(f"counter_uw = {1e6 * counter_w:.6g}", flush=True)
    print(f"logic_uw = {1e6 * groups['Total']:.6g}", flush=True)
    print(f"clock_tree_uw = {1e6 * groups['Clock']:.6g}", flush=True)
    print(f"counter_cells = {cells}", flush=True)
    print(f"columns = {columns}", flush=True)


if __name__ == "__main__":
    logic_flow.run_bench("counter_power", main)
