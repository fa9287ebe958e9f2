# ------------------------------------------------------------------------------
# behavioural.py   behavioural stand-ins for the loop's blocks
# ------------------------------------------------------------------------------

# These subcircuits share the ports of the transistor blocks so that a loop deck
# can swap one block at a time. They are bench models, never part of the IP, and
# they ignore en and the band inputs: the oscillator follows the one tuning curve
# it is given from the start of the run. The dividers hold while rst is high, the
# release is taken while the clock is low so that no runt edge is counted, and
# the first rising edge comes on the F-th clock edge after release.

EDGE = 10e-12


def _digital_models(vdd):
    return f"""
.model adc_behavioural adc_bridge(in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1e-12 fall_delay=1e-12)
.model dac_behavioural dac_bridge(out_low=0 out_high={vdd:.4g} out_undef={vdd / 2:.4g} t_rise={EDGE:.3g} t_fall={EDGE:.3g})
"""


def pfd(reset_delay=30e-12):
    return f"""
.subckt pfd_behavioural ref fb rst up upb dn dnb vdd vss
Aref [ref fb rst] [dref dfb drst] adc_behavioural
Aone one_high high_behavioural
Aupf one_high dref null_set clear dup dupb dff_behavioural
Adnf one_high dfb null_set clear ddn ddnb dff_behavioural
Aboth [dup ddn] both and_behavioural
Aclr [both drst] clear or_behavioural
Anull null_set low_behavioural
Aout [dup dupb ddn ddnb] [up upb dn dnb] dac_behavioural
.model dff_behavioural d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model and_behavioural d_and(rise_delay={reset_delay:.3g} fall_delay=1e-12)
.model or_behavioural d_or(rise_delay=1e-12 fall_delay=1e-12)
.model high_behavioural d_pullup
.model low_behavioural d_pulldown
.ends pfd_behavioural
"""


def cp(unit_current=5e-6):
    switch = "(1/(1+exp(-(V({node})-V(vdd)/2)/0.02)))"
    code = " + ".join(f"{weight}*{switch.format(node=f'icp{bit}')}" for bit, weight in ((0, 1), (1, 2), (2, 4)))
    up, dn, en = (switch.format(node=name) for name in ("up", "dn", "en"))
    return f"""
.subckt cp_behavioural up upb dn dnb icp0 icp1 icp2 en nbias out vdd vss
Bpump vss out I = {unit_current:.4g}*(1 + {code})*{en}*({up} - {dn})
.ends cp_behavioural
"""


def lfilt(r_zero, c_int, c_ripple):
    return f"""
.subckt lfilt_behavioural vctrl hold preset vmid nbias vdd vss
Rzero  vctrl zero {{{r_zero:.4g}*res_scale}}
Cint   zero  vss  {{{c_int:.4g}*cap_scale}}
Cripple vctrl vss {{{c_ripple:.4g}*cap_scale}}
.ends lfilt_behavioural
"""


def bias(nbias_volts):
    return f"""
.subckt bias_behavioural nbias vmid vdd vss
Vnbias nbias_source vss {nbias_volts:.4g}
Rnbias nbias_source nbias 1k
Evmid vmid vss vdd vss 0.5
.ends bias_behavioural
"""


def vco(vctrl_points, frequency_points):
    control = " ".join(f"{value:.5g}" for value in vctrl_points)
    frequency = " ".join(f"{value:.6g}" for value in frequency_points)
    return f"""
.subckt vco_behavioural vctrl b0 b1 b2 en tap vdd vss
Aosc vctrl ring osc_behavioural
Aout [ring] [tap] dac_behavioural
.model osc_behavioural d_osc(cntl_array=[{control}] freq_array=[{frequency}] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
.ends vco_behavioural
"""


def obuf():
    return """
.subckt obuf_behavioural in clk_out clk_div vdd vss
Ain [in] [din] adc_behavioural
Aout [din din] [clk_out clk_div] dac_behavioural
.ends obuf_behavioural
"""


def divider(name, ports, clock, output, factor):
    return f"""
.subckt {name}_behavioural {ports}
Ain [{clock} rst] [dclk drst] adc_behavioural
Ahold drst run not_behavioural
Alow dclk nclk not_behavioural
Anull null_level low_gate_behavioural
Alatch run nclk null_level null_level run_sync run_syncb dff_gate_behavioural
Agate [dclk run_sync] gated and_gate_behavioural
Adiv gated dout fdiv_{name}
Aout [dout] [{output}] dac_behavioural
.model not_behavioural d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model low_gate_behavioural d_pulldown
.model dff_gate_behavioural d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model and_gate_behavioural d_and(rise_delay=1e-12 fall_delay=1e-12)
.model fdiv_{name} d_fdiv(div_factor={factor} high_cycles={max(1, factor // 2)} i_count=1 rise_delay=1e-12 fall_delay=1e-12)
.ends {name}_behavioural
"""


def netlist(blocks, vdd, fit):
    """Subcircuits for the named blocks; fit holds the fitted block figures."""
    text = [f"* behavioural blocks: {' '.join(blocks)}", _digital_models(vdd)]
    makers = {
        "pfd": lambda: pfd(),
        "cp": lambda: cp(),
        "lfilt": lambda: lfilt(fit["r_zero"], fit["c_int"], fit["c_ripple"]),
        "bias": lambda: bias(fit["nbias_volts"]),
        "vco": lambda: vco(fit["vctrl_points"], fit["frequency_points"]),
        "obuf": lambda: obuf(),
        "div2": lambda: divider("div2", "clk rst q vdd vss", "clk", "q", 2),
        "divm": lambda: divider("divm", "clk m0 m1 m2 m3 rst fb vdd vss", "clk", "fb", fit["m"]),
    }
    for block in blocks:
        text.append(makers[block]())
    return "\n".join(text)
