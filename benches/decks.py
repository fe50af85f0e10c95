# ==============================================================================
# decks.py -- short decks of the lane's block measurements
# ==============================================================================

import numpy as np

from benches import stimulus
from model.receiver import TRIM_CENTRE, TRIM_MAX
from benches.spice import ROOT, SimulationError

UI = stimulus.UI
CLOCK_START = 60e-12
TRIM_BITS = TRIM_MAX.bit_length()


# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

def bus(prefix, width, value, vdd):
    """DC sources that hold a register field at value: nodes prefix<bit>, most significant first."""
    if not 0 <= value < 2 ** width:
        raise SimulationError(f"{prefix}: code {value} does not fit in {width} bits")
    return "\n".join(f"V{prefix}{bit} {prefix}{bit} 0 {vdd if value >> bit & 1 else 0}" for bit in reversed(range(width)))


def nodes(prefix, width):
    return " ".join(f"{prefix}{bit}" for bit in reversed(range(width)))


def supplies(vdd):
    return f"Vdd vdd 0 {vdd}\nVddterm vddterm 0 {vdd}"


def clocks(vdd, cycles, start=CLOCK_START):
    """clk0 and clk180 at 6 GHz from PWL sources through the bench clock buffers."""
    even = stimulus.clock(cycles, vdd, 0.0, start)
    odd = stimulus.clock(cycles, vdd, 0.0, start, rising_first=False)
    return "\n".join([stimulus.pwl_source("Vpclk0", "pclk0", even), stimulus.pwl_source("Vpclk180", "pclk180", odd),
                      "xck0 pclk0 clk0 vdd 0 clock_driver", "xck180 pclk180 clk180 vdd 0 clock_driver"])


# ------------------------------------------------------------------------------
# Slice fragments
# ------------------------------------------------------------------------------

def front_end(codes, vdd, ctle_only=False):
    """Termination, reference, bias and CTLE on the pad node, with the codes' sources."""
    lines = [
        f"xterm pad vddterm 0 {nodes('odt', 5)} termination",
        f"xvref vrefn vdd 0 {nodes('vref_code', 6)} vref",
        "xbias vdd 0 nbias bias",
        f"xctle pad vrefn ctle_p ctle_n cal_short {nodes('ctle_code', 3)} nbias vdd 0 ctle_drawn",
        "Cpad pad 0 250f",
        "Cw_vrefn vrefn 0 {cwire}",
        bus("odt", 5, codes["odt"], vdd), bus("vref_code", 6, codes["vref_code"], vdd),
        bus("ctle_code", 3, codes["ctle_code"], vdd), f"Vcal cal_short 0 {vdd if codes.get('cal_short') else 0}",
    ]
    if ctle_only:
        return "\n".join(lines)
    return "\n".join(lines + [summers(codes, vdd)])


def summers(codes, vdd):
    taps = f"{nodes('h1_', 6)} {nodes('h2_', 5)} tap_en nbias vdd 0"
    return "\n".join([
        f"xsum_e ctle_p ctle_n sum_e_p sum_e_n d_o d_ob d_e d_eb {taps} summer_even",
        f"xsum_o ctle_p ctle_n sum_o_p sum_o_n d_e d_eb d_o d_ob {taps} summer_odd",
        bus("h1_", 6, codes.get("h1", 0), vdd), bus("h2_", 5, codes.get("h2", 0), vdd),
        f"Vtap_en tap_en 0 {vdd if codes.get('tap_en') else 0}",
    ])


def slicers(codes, vdd, outputs=("d_e", "d_eb", "d_o", "d_ob", "e_even"), halves=("even", "odd")):
    """The two data slicers, the error slicer and the odd half's dummy, on the summers."""
    even, even_bar, odd, odd_bar, error = outputs
    lines = [
        f"xslc_e sum_e_p sum_e_n clk0 {even} {even_bar} {nodes('trim_even', TRIM_BITS)} nbias vdd 0 slicer_even",
        f"xslc_o sum_o_p sum_o_n clk180 {odd} {odd_bar} {nodes('trim_odd', TRIM_BITS)} nbias vdd 0 slicer_odd",
        f"xerr sum_e_p sum_e_n clk0 {error} {nodes('level', 6)} {nodes('trim_error', TRIM_BITS)} err_en nbias vdd 0 "
        "error_slicer_main",
        f"xdummy sum_o_p sum_o_n clk180 e_dummy {nodes('level', 6)} {nodes('trim_error', TRIM_BITS)} err_en nbias vdd 0 "
        "error_slicer_dummy",
        trims(codes, vdd), bus("level", 6, codes.get("level", 0), vdd),
        f"Verr_en err_en 0 {vdd}",
    ]
    if "odd" not in halves:
        lines = [line for line in lines if not line.startswith(("xslc_o", "xdummy"))]
        lines += [f"Rq_{node} {node} 0 1meg" for node in (odd, odd_bar)]
    return "\n".join(lines)


def trims(codes, vdd):
    """The three trim buses at the codes given, the centre code where a code is not given."""
    return "\n".join(bus(node, TRIM_BITS, codes.get(key, TRIM_CENTRE), vdd)
                     for node, key in (("trim_even", "trim_even"), ("trim_odd", "trim_odd"), ("trim_error", "trim_err")))


def includes(header, cells, channels=True):
    lines = [f".include {header}", f".include {cells}", f".include {ROOT / 'benches' / 'drivers.sp'}"]
    if channels:
        lines += [f".include {ROOT / 'channels' / 'short.sp'}", f".include {ROOT / 'channels' / 'long.sp'}"]
    return "\n".join(lines)


def channel_line(channel, driver_node, pad_node, extra=""):
    """The victim's channel. The long channel's neighbours are driven from agg1/agg2 and terminated."""
    if channel == "short":
        return f"xch {driver_node} {pad_node} channel_short"
    if channel == "long":
        return "\n".join([
            f"xch {driver_node} {pad_node} agg1_line agg1_far agg2_line agg2_far channel_long",
            "xdrv_a1 agg1_level agg1_line 0 dram_driver", "xdrv_a2 agg2_level agg2_line 0 dram_driver",
            "Rt_a1 agg1_far vddterm {50*rscale}", "Rt_a2 agg2_far vddterm {50*rscale}",
            "Cp_a1 agg1_far 0 250f", "Cp_a2 agg2_far 0 250f",
        ])
    raise SimulationError(f"no channel {channel!r}")


def wave(table, columns):
    """Rows of (time, values...) from a wrdata table as arrays."""
    return table[0], np.asarray(table[1]).T.reshape(columns, -1)
