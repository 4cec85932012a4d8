import shutil
import subprocess
from pathlib import Path

RTL = Path(__file__).parents[1] / "rtl" / "encoder.sv"

BENCH = """
module bench;
  logic [15:1] t = '0;
  logic rclk = 1'b0;
  logic rst_n;
  logic [3:0] d;

  encoder dut (.t(t), .rclk(rclk), .rst_n(rst_n), .d(d));

  task automatic tick;
    #1 rclk = 1'b1;
    #1 rclk = 1'b0;
  endtask

  task automatic apply(input logic [15:1] value);
    t = value;
    #1 $display("before %b %b", value, d);
    tick();
    #1 $display("after %b %b", value, d);
  endtask

  // the clear falls from x, because a variable set at declaration gives no negedge
  initial begin
    #1 rst_n = 1'b0;
    #1 $display("clear %b", d);
    t = 15'h7fff;
    tick();
    #1 $display("clear %b", d);
    rst_n = 1'b1;
APPLY
    t = 15'h1fff;
    tick();
    #1 rst_n = 1'b0;
    #1 $display("clear %b", d);
    tick();
    #1 $display("clear %b", d);
    $finish;
  end
endmodule
"""


def thermometer(code):
    return [1 if level <= code else 0 for level in range(1, 16)]


def reference(bits):
    padded = [1] + bits + [0]
    voted = [int(padded[k - 1] + padded[k] + padded[k + 1] >= 2) for k in range(1, 16)]
    code = sum(voted)
    assert voted == thermometer(code)
    return code


def patterns():
    cases = [thermometer(code) for code in range(16)]
    for code in range(16):
        for level in range(15):
            bits = thermometer(code)
            bits[level] ^= 1
            cases.append(bits)
    return cases


def word(bits):
    return "".join(str(bit) for bit in reversed(bits))


def test_encoder_rtl(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog is not installed"

    cases = patterns()
    applies = "\n".join(f"    apply(15'b{word(bits)});" for bits in cases)
    (tmp_path / "bench.sv").write_text(BENCH.replace("APPLY", applies))
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "bench.vvp"), str(RTL),
                    str(tmp_path / "bench.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], check=True,
                            capture_output=True, text=True)
    lines = [line.split() for line in result.stdout.splitlines() if line.split()[:1] in (["clear"], ["before"], ["after"])]

    clears = [line[1] for line in lines if line[0] == "clear"]
    assert clears == ["0000"] * 4

    befores = [line for line in lines if line[0] == "before"]
    afters = [line for line in lines if line[0] == "after"]
    assert len(afters) == len(cases)
    previous = 0
    for bits, before, after in zip(cases, befores, afters):
        assert before[1] == after[1] == word(bits)
        assert int(before[2], 2) == previous, f"{word(bits)} reached d before the clock"
        previous = reference(bits)
        assert after[2] == f"{previous:04b}", f"{word(bits)} gave {after[2]}, expected {previous:04b}"


def test_reference_removes_single_bubbles():
    # a bubble next to the top of the code moves it by one, as a comparator flip there would
    for code in range(16):
        for level in range(1, 16):
            bits = thermometer(code)
            bits[level - 1] ^= 1
            if level in (code - 1, code):
                assert reference(bits) == code - 1
            elif level in (code + 1, code + 2):
                assert reference(bits) == code + 1
            else:
                assert reference(bits) == code
