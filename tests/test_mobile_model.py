# Clock-phase Verilog model of acs_mobile_inv_1
import re
import shutil
import subprocess

import pytest

from conftest import ROOT

BENCH = """`timescale 1ns/1ps
module bench;
  reg A = 1'b0;
  reg VS = 1'b0;
  wire Y;
  wire VDD = 1'b1;
  wire VSS = 1'b0;
  acs_mobile_inv_1 dut (.A(A), .Y(Y), .VGGD(1'b1), .VGGL(1'b1), .VS(VS), .VDD(VDD), .VSS(VSS));

  task check(input [8*48:1] label, input expected);
    if (Y === expected)
      $display("PASS %0s", label);
    else
      $display("FAIL %0s: Y = %b, expected %b", label, Y, expected);
  endtask

  initial begin
    #1 check("starts at 0", 1'b0);

    // Evaluate both input levels and return to zero
    A = 1'b0;
    #10 VS = 1'b1;
    #1 check("rise with A = 0 gives 1", 1'b1);
    #10 VS = 1'b0;
    #1 check("fall after A = 0 gives 0", 1'b0);
    A = 1'b1;
    #10 VS = 1'b1;
    #1 check("rise with A = 1 gives 0", 1'b0);
    #10 VS = 1'b0;
    #1 check("fall after A = 1 gives 0", 1'b0);

    // Evaluate undefined inputs
    A = 1'bx;
    #10 VS = 1'b1;
    #1 check("rise with A = x gives x", 1'bx);
    #10 VS = 1'b0;
    #1 check("fall after A = x gives 0", 1'b0);
    A = 1'bz;
    #10 VS = 1'b1;
    #1 check("rise with A = z gives x", 1'bx);
    #10 VS = 1'b0;
    #1 check("fall after A = z gives 0", 1'b0);

    // Move A while VS is high, and while it is low
    A = 1'b1;
    #10 VS = 1'b1;
    #5 A = 1'b0;
    #1 check("A falling while VS is high keeps 0", 1'b0);
    #5 A = 1'bx;
    #1 check("A going to x while VS is high gives x", 1'bx);
    #5 VS = 1'b0;
    #1 check("fall after an unknown A gives 0", 1'b0);
    A = 1'b0;
    #10 VS = 1'b1;
    #5 A = 1'b1;
    #1 check("A rising while VS is high gives x", 1'bx);
    #5 VS = 1'b0;
    #1 check("fall after a moving A gives 0", 1'b0);
    #5 A = 1'b0;
    #5 A = 1'b1;
    #5 A = 1'b0;
    #1 check("A moving while VS is low keeps 0", 1'b0);
    VS = 1'b1;
    #1 check("rise after A moved while VS was low gives 1", 1'b1);
    #10 VS = 1'b0;

    // Hold VS high up to the retention time and past it
    #10 VS = 1'b1;
    #(RETENTION - 1) check("1 ns short of the retention time holds 1", 1'b1);
    #2 check("1 ns past the retention time gives x", 1'bx);
    #10 VS = 1'b0;
    #1 check("fall after the retention time gives 0", 1'b0);

    // Rise again within the retention time of the first rise
    #10 VS = 1'b1;
    #10 VS = 1'b0;
    #10 VS = 1'b1;
    #(RETENTION - 19) check("second rise keeps 1 past the first's retention", 1'b1);
    #20 check("second rise expires after its own retention", 1'bx);
    #10 VS = 1'b0;
    #1 check("fall after the second expiry gives 0", 1'b0);

    $display("DONE");
    $finish;
  end
endmodule
"""

CHECKS = 22


def tool(name):
    path = shutil.which(name)
    if not path:
        pytest.fail(f"{name} is not on PATH, and the model test needs it")
    return path


def generated_model(acslice, devices, folder):
    command = [str(acslice), "mobile_inv", "--devices", str(devices), "-o", str(folder / "inv.gds")]
    print("running", " ".join(command))
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return folder / "acs_mobile_inv_1.v"


def retention(model_text):
    match = re.search(r"(?m)^  parameter RETENTION_NS = (\d+(?:\.\d+)?);$", model_text)
    assert match, "the model has no RETENTION_NS parameter"
    return float(match[1])


def simulate(model, bench_text, folder):
    bench = folder / "bench.sv"
    bench.write_text(bench_text)
    binary = folder / "bench.vvp"
    print("compiling", model.name, "with iverilog -g2012")
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-o", str(binary), str(bench), str(model)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    print("running the testbench")
    ran = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True)
    print(ran.stdout + ran.stderr)
    assert ran.returncode == 0, ran.stderr
    return ran.stdout.splitlines()


def test_model_follows_the_clock_phases(acslice, devices, tmp_path):
    model = generated_model(acslice, devices, tmp_path)
    text = model.read_text()
    assert text.splitlines()[3] == "`timescale 1ns/1ps"
    limit = retention(text)
    assert limit > 20, "the bench's second rise needs a retention time above 20 ns"

    lines = simulate(model, BENCH.replace("RETENTION", f"{limit:g}"), tmp_path)
    failed = [line for line in lines if line.startswith("FAIL")]
    passed = [line for line in lines if line.startswith("PASS")]
    assert not failed, "\n".join(failed)
    assert len(passed) == CHECKS and "DONE" in lines, f"{len(passed)} of {CHECKS} checks ran"


def test_retention_matches_the_generator(acslice, devices, tmp_path):
    header = (ROOT / "src" / "cells" / "mobile.hpp").read_text()
    match = re.search(r"constexpr double kRetentionNs = (\d+(?:\.\d+)?);", header)
    assert match, "src/cells/mobile.hpp names no kRetentionNs"
    print(f"kRetentionNs = {match[1]} ns")
    assert retention(generated_model(acslice, devices, tmp_path).read_text()) == float(match[1])


def test_bench_catches_a_model_without_retention(acslice, devices, tmp_path):
    # A model that never expires must fail the bench, or the bench proves nothing
    model = generated_model(acslice, devices, tmp_path)
    text = model.read_text()
    limit = retention(text)
    broken = text.replace("expired <= #(RETENTION_NS) rises;", "")
    assert broken != text
    model.write_text(broken)
    lines = simulate(model, BENCH.replace("RETENTION", f"{limit:g}"), tmp_path)
    assert [line for line in lines if line.startswith("FAIL")], "the bench passed a model with no retention time"
