"""Noise of the stage in the amplify phase from .noise, and the capacitances for its kT/C terms.

ngspice has no periodic noise analysis, so the per-cycle figure is an estimate: the output noise
of the amplify phase held as a linear circuit, integrated from 100 kHz to 10 GHz.
"""

import re
import subprocess
from pathlib import Path

import numpy as np

OTHER_CELLS = ("fercal_sampler", "fercal_comp", "fercal_bias")

DECK = """\
fercal model noise: amplify phase held, output noise and the capacitances of the kT/C terms
.include {header}
.include {netlist}
{cells}
.include {root}/benches/fercal_supplies.inc
.include {root}/cells/fercal_sampler_wires.spice

* inputs, 50 ohm per side
vinp inp_src 0 dc 0.40 ac 0
rinp inp_src vinp 50
vinn inn_src 0 0.40
rinn inn_src vinn 50

* amplify phase: set A amplifies with decision 1, set B tracks OUT
vamp amp_src 0 {{dvdd}}
r_a_sum amp_src a_sum 50
r_a_fb amp_src a_fb 50
r_a_mid amp_src a_mid 50
vtrack track_src 0 {{dvdd}}
r_b_top track_src b_top 50
r_b_out track_src b_out 50
r_b_fb track_src b_fb 50
r_cmp_out track_src cmp_out 50
ven en_src 0 {{dvdd}}
r_en en_src en 50
vrst rst_src 0 0
r_rst rst_src rst 50
vlow low 0 0
r_a_top low a_top 50
r_a_vin low a_vin 50
r_a_ref low a_ref 50
r_a_out low a_out 50
r_a_hi low a_hi 50
r_a_lo low a_lo 50
r_b_sum low b_sum 50
r_b_hi low b_hi 50
r_b_mid low b_mid 50
r_b_lo low b_lo 50
r_cmp_vin low cmp_vin 50
r_init low init 50
r_boost low boost 50
r_cmp_clk low cmp_clk 50

xsamp avdd 0 vinp vinn vrefp vcmo vrefn vbp sump sumn outp outn cmpp cmpn
+ tap csap cfap tan csan cfan tbp csbp cfbp tbn csbn cfbn
+ a_top a_vin a_ref a_out a_fb a_sum a_hi a_mid a_lo
+ b_top b_out b_fb b_sum b_hi b_mid b_lo
+ rst cmp_vin cmp_out fercal_sampler
xstage avdd 0 sump sumn outp outn
+ tap csap cfap tan csan cfan tbp csbp cfbp tbn csbn cfbn
+ vbn vcn vcp init en fercal_stage
xwire 0 sump sumn outp outn vbp
+ tap csap cfap tan csan cfan tbp csbp cfbp tbn csbn cfbn fercal_sampler_wires
xchi avdd 0 cmpp cmpn vthh vthl cmp_clk cmp_hi hib fercal_comp
xclo avdd 0 cmpp cmpn vthl vthh cmp_clk cmp_lo lob fercal_comp
xbias avdd 0 en boost vbp vbn vcn vcp fercal_bias

* SUM and GN see only capacitors in the amplify phase. Noiseless 1 Mohm resistors hold SUM at
* the searched level and GN at VBN in the operating point and leave both free above 1 MHz.
vsump sump_fix 0 0.9
vsumn sumn_fix 0 0.9
rsump sump_fix sump 1meg noisy=0
rsumn sumn_fix sumn 1meg noisy=0
rgnp vbn xstage.gnp 1meg noisy=0
rgnn vbn xstage.gnn 1meg noisy=0

* one capacitor of a set, four units, and a probe of the summing node
vcap cap_top 0 dc 0 ac 1
xcap0 cap_top 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcap1 cap_top 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcap2 cap_top 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcap3 cap_top 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
isum 0 sump dc 0 ac 0

.control
set num_threads=1
* KLU breaks .noise, and the header selects it for every run
option sparse
let lo_p = 0
let lo_n = 0
let hi_p = 0
let hi_n = 0
let mid_p = 0
let mid_n = 0
let step = 0
let out_error_mv = 0
let amplifier_noise_v = 0
let cap_f = 0
let sum_cap_f = 0
let vsump_reset = 0
op
let hi_p = v(avdd)
let hi_n = v(avdd)
destroy all

* SUM levels that put OUT at VCMO
while step < 40
  let mid_p = (lo_p + hi_p)/2
  let mid_n = (lo_n + hi_n)/2
  alter vsump dc = $&mid_p
  alter vsumn dc = $&mid_n
  op
  if v(outp) > 0.55
    let lo_p = mid_p
  else
    let hi_p = mid_p
  end
  if v(outn) > 0.55
    let lo_n = mid_n
  else
    let hi_n = mid_n
  end
  destroy all
  let step = step + 1
end
op
let out_error_mv = 1e3*max(abs(v(outp) - 0.55), abs(v(outn) - 0.55))
echo "out_error_mv = $&out_error_mv"
destroy all

noise v(outp,outn) vinp dec 20 100k 10g
setplot noise2
let amplifier_noise_v = onoise_total
echo "amplifier_noise_v = $&amplifier_noise_v"
destroy all

ac lin 1 1meg 1meg
let cap_f = abs(imag(i(vcap))/(2*pi*1e6))
echo "cap_f = $&cap_f"
destroy all

* summing node in reset, as the reset releases it
alter vamp dc = 0
alter vtrack dc = 0
alter vrst dc = {dvdd}
alter vsump dc = 0.9
alter isum acmag = 1
op
let vsump_reset = v(vbp)
destroy all
alter vsump dc = $&vsump_reset
* At 1 GHz the reset switch's resistance isolates SUM from VBP's reservoir, which would
* otherwise add about 2 pF.
ac lin 1 1g 1g
let sum_cap_f = imag(1/v(sump))/(2*pi*1e9)
echo "sum_cap_f = $&sum_cap_f"
.endc
.end
"""

FIGURES = ("out_error_mv", "amplifier_noise_v", "cap_f", "sum_cap_f")


def read_figure(text, name):
    match = re.search(rf"^{name} = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if not match:
        raise ValueError(f"the noise run printed no {name}")
    value = float(match.group(1))
    if not np.isfinite(value):
        raise ValueError(f"the noise run gave {name} = {value}")
    return value


def run(folder, root, header, netlist, dvdd):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = "\n".join(f".include {Path(root) / 'cells' / (name + '.spice')}"
                      for name in OTHER_CELLS)
    (folder / "noise.sp").write_text(DECK.format(header=header, netlist=netlist, cells=cells,
                                                 root=root, dvdd=dvdd))
    with open(folder / "noise.log", "w") as log:
        sim = subprocess.run(["ngspice", "-b", "noise.sp"], cwd=folder, stdout=log,
                             stderr=subprocess.STDOUT)
    text = (folder / "noise.log").read_text(errors="replace")
    if sim.returncode != 0 or re.search(r"^\s*(Error|doAnalyses:)", text, re.MULTILINE):
        raise RuntimeError(f"noise run failed, see {folder / 'noise.log'}")
    if "KLU" in text or "SPARSE" not in text.upper():
        raise RuntimeError("the noise run did not run on the sparse solver")

    figures = {name: read_figure(text, name) for name in FIGURES}
    if figures["out_error_mv"] > 1.0:
        raise ValueError(f"the SUM search left OUT {figures['out_error_mv']:.3f} mV off VCMO")
    if not figures["amplifier_noise_v"] > 0.0:
        raise ValueError("the noise run gave no output noise")
    for name in ("cap_f", "sum_cap_f"):
        if not 1e-14 < figures[name] < 1e-11:
            raise ValueError(f"{name} = {figures[name]:g} is not a capacitance of this stage")
    return figures
