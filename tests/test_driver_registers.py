# =============================================================================
# test_driver_registers.py  Driver header against the register block RTL
# =============================================================================
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
REGS = ROOT / "rtl" / "pll_regs.sv"
PACKAGE = ROOT / "rtl" / "pll_ctrl_pkg.sv"
HEADER = ROOT / "driver" / "pll_driver.h"

# register block names and the header macros that must match them
ADDRESSES = {"CTRL": "PLL_REG_CTRL", "STATUS": "PLL_REG_STATUS", "BAND": "PLL_REG_BAND",
             "DAC": "PLL_REG_DAC", "ICP": "PLL_REG_ICP", "COUNT": "PLL_REG_COUNT",
             "TARGET": "PLL_REG_TARGET", "WINDOW": "PLL_REG_WINDOW", "TABLE": "PLL_REG_TABLE"}
READ_FIELDS = {
    "CTRL":   {"enable": "PLL_CTRL_ENABLE", "auto_relock": "PLL_CTRL_AUTO_RELOCK",
               "override": "PLL_CTRL_OVERRIDE"},
    "STATUS": {"locked_sync": "PLL_STATUS_LOCKED", "lol_sticky": "PLL_STATUS_LOL",
               "done_sync": "PLL_STATUS_CAL_DONE", "fail_sync": "PLL_STATUS_CAL_FAIL",
               "ref_dead": "PLL_STATUS_REF_DEAD", "back_sync": "PLL_STATUS_FELL_BACK",
               "state_sync": "PLL_STATUS_STATE_MASK"},
    "BAND":   {"band_sync": "PLL_BAND_MASK"},
    "DAC":    {"code_sync": "PLL_DAC_MASK"},
    "ICP":    {"icp_sync": "PLL_ICP_MASK"},
    "TABLE":  {"read_valid": "PLL_TABLE_VALID", "read_icp": "PLL_TABLE_ICP_MASK",
               "read_code": "PLL_TABLE_CODE_MASK"},
}
WRITE_FIELDS = {"enable": "PLL_CTRL_ENABLE", "command_start": "PLL_CTRL_START",
                "auto_relock": "PLL_CTRL_AUTO_RELOCK", "override": "PLL_CTRL_OVERRIDE"}
SHIFTS = {"PLL_STATUS_STATE_SHIFT": "PLL_STATUS_STATE_MASK",
          "PLL_TABLE_ICP_SHIFT": "PLL_TABLE_ICP_MASK"}
STATES = ["IDLE", "POWER_UP", "SEARCH", "REMEASURE", "CAL_LOW", "CAL_HIGH", "SOLVE", "PRESET",
          "CLOSING", "LOCKING", "LOCKED"]


# =============================================================================
# Header values, as the compiler sees them
# =============================================================================
@pytest.fixture(scope="module")
def header(tmp_path_factory):
    compiler = shutil.which("gcc")
    if compiler is None:
        pytest.fail("gcc is not on PATH, so the header cannot be checked")
    names = sorted(re.findall(r"^#define\s+(PLL_[A-Z0-9_]+)\s+\S", HEADER.read_text(), flags=re.M))
    names = [name for name in names if not name.startswith(("PLL_OK", "PLL_ERR", "PLL_DRIVER"))]
    folder = tmp_path_factory.mktemp("header")
    lines = [f'    printf("{name} %lld\\n", (long long)({name}));' for name in names]
    source = folder / "values.c"
    source.write_text("#include <stdio.h>\n#include \"pll_driver.h\"\nint main(void)\n{\n"
                      + "\n".join(lines) + "\n    return 0;\n}\n")
    program = folder / "values"
    subprocess.run([compiler, "-std=c11", "-Wall", "-Wextra", "-Werror", "-I", str(HEADER.parent),
                    "-o", str(program), str(source)], check=True)
    output = subprocess.run([str(program)], check=True, capture_output=True, text=True).stdout
    return {name: int(value) for name, value in (line.split() for line in output.splitlines())}


# =============================================================================
# RTL values
# =============================================================================
def rtl_text():
    # comments removed, so that a commented-out line is never read
    text = REGS.read_text() + PACKAGE.read_text()
    return re.sub(r"//[^\n]*", "", text)


def widths(text):
    found = {}
    for msb, lsb, names in re.findall(r"^[ \t]*(?:input\s+|output\s+)?(?:logic|wire)[ \t]*"
                                      r"(?:\[(\d+):(\d+)\])?([^=;\n]*)", text, flags=re.M):
        width = int(msb) - int(lsb) + 1 if msb else 1
        for name in names.split(","):
            match = re.match(r"\s*(\w+)", name)
            if match:
                found[match.group(1)] = width
    return found


def concatenation_masks(concatenation, sizes):
    """Bit mask of every named signal in a {a, b, 3'd0, c} read-data concatenation."""
    masks = {}
    position = 0
    for item in reversed([part.strip() for part in concatenation.split(",")]):
        literal = re.fullmatch(r"(\d+)'[bdh][0-9a-fA-F_]+", item)
        if literal:
            width = int(literal.group(1))
        else:
            assert item in sizes, f"width of {item} not found in {REGS.name}"
            width = sizes[item]
            masks[item] = ((1 << width) - 1) << position
        position += width
    assert position == 32, f"read data {{{concatenation}}} is {position} bits wide"
    return masks


def read_masks():
    text = rtl_text()
    sizes = widths(text)
    block = text[text.index("always_comb"):]
    masks = {}
    for register, concatenation in re.findall(r"ADDR_(\w+):\s*prdata\s*=\s*\{([^}]*)\}", block):
        masks[register] = concatenation_masks(" ".join(concatenation.split()), sizes)
    default = re.search(r"default:\s*prdata\s*=\s*\{([^}]*)\}", block)
    masks["TABLE"] = concatenation_masks(" ".join(default.group(1).split()), sizes)
    return masks


# =============================================================================
# Tests
# =============================================================================
def test_addresses(header):
    rtl = {name: int(value, 16) for name, value in
           re.findall(r"ADDR_(\w+)\s*=\s*8'h([0-9a-fA-F]+)", rtl_text())}
    assert set(rtl) == set(ADDRESSES), "register list differs between RTL and header"
    for name, macro in ADDRESSES.items():
        assert header[macro] == rtl[name], f"{macro} = {header[macro]:#x}, RTL ADDR_{name} = {rtl[name]:#x}"


def test_table_size(header):
    bands = int(re.search(r"BANDS\s*=\s*(\d+)", PACKAGE.read_text()).group(1))
    span = int(re.search(r"ADDR_TABLE\s*\+\s*8'd(\d+)", rtl_text()).group(1))
    assert header["PLL_BANDS"] == bands == span // 4


def test_read_fields(header):
    masks = read_masks()
    for register, fields in READ_FIELDS.items():
        assert register in masks, f"no read data found for {register}"
        assert set(masks[register]) == set(fields), f"{register} fields differ: {sorted(masks[register])}"
        for signal, macro in fields.items():
            assert header[macro] == masks[register][signal], (
                f"{macro} = {header[macro]:#x}, RTL {register}.{signal} = {masks[register][signal]:#x}")


def test_write_fields(header):
    text = rtl_text()
    written = {name: 1 << int(bit) for name, bit in re.findall(r"(\w+)\s*<=\s*pwdata\[(\d+)\];", text)}
    for signal, macro in WRITE_FIELDS.items():
        assert header[macro] == written[signal], f"{macro} = {header[macro]:#x}, RTL writes pwdata of {signal}"
    command = re.search(r"\(pwdata\[(\d+)\]\s*\|\|\s*pwdata\[(\d+)\]\)", text)
    assert {1 << int(bit) for bit in command.groups()} == {header["PLL_CTRL_START"], header["PLL_CTRL_RELOCK"]}
    clear = re.search(r"ADDR_STATUS:\s*if\s*\(pwdata\[(\d+)\]\)\s*lol_sticky\s*<=\s*1'b0", text)
    assert header["PLL_STATUS_LOL"] == 1 << int(clear.group(1))
    entry = re.search(r"table_entry\[table_index\]\s*<=\s*\{pwdata\[(\d+)\],\s*pwdata\[(\d+):(\d+)\],"
                      r"\s*pwdata\[(\d+):(\d+)\]\}", text)
    valid, icp_msb, icp_lsb, code_msb, code_lsb = (int(value) for value in entry.groups())
    assert header["PLL_TABLE_VALID"] == 1 << valid
    assert header["PLL_TABLE_ICP_MASK"] == ((1 << (icp_msb - icp_lsb + 1)) - 1) << icp_lsb
    assert header["PLL_TABLE_CODE_MASK"] == ((1 << (code_msb - code_lsb + 1)) - 1) << code_lsb
    mask = header["PLL_TABLE_VALID"] | header["PLL_TABLE_ICP_MASK"] | header["PLL_TABLE_CODE_MASK"]
    assert header["PLL_TABLE_MASK"] == mask


def test_shifts(header):
    for shift, mask in SHIFTS.items():
        value = header[mask]
        assert value and header[shift] == (value & -value).bit_length() - 1, f"{shift} does not match {mask}"


def test_states(header):
    rtl = {name: int(value) for name, value in re.findall(r"ST_(\w+)\s*=\s*4'd(\d+)", PACKAGE.read_text())}
    assert sorted(rtl) == sorted(STATES)
    for name in STATES:
        assert header[f"PLL_STATE_{name}"] == rtl[name], f"PLL_STATE_{name} differs from ST_{name}"
