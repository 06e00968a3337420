# ============================================================================
# blocks.py -- OTA and comparator parameters of the model
# ============================================================================
import math
import os
import re
import sys

import ngspice

LEVEL_FIRST_V = -0.40      # out - vcm of the first gain level
LEVEL_STEP_V  = 0.05
LEVEL_COUNT   = 17
OVERDRIVE_V   = 0.1        # inp - inn of the output limits
WINDOW_V      = 0.04       # comparator search window, centred on zero at first
SHIFTS        = 6          # window slides, so up to +/- 260 mV is found
BISECTIONS    = 10         # 40 mV / 2^10 = 0.039 mV
RESOLUTION_MV = 0.05
RAIL_FRACTION = 0.1        # q counts as decided within this of a rail


class BlockError(Exception):
    pass


# ---------------------------------------------------------------- names
def gain_names(cell):
    return [f"{cell}_gain_db_{index:02d}" for index in range(LEVEL_COUNT)]


def limit_names(cell):
    return [f"{cell}_out_high", f"{cell}_out_low"]


def probe_names(count):
    names = []
    for step in range(count):
        names += [f"probe_diff_mv_{step}", f"probe_q_{step}", f"probe_vdd_{step}"]
    return names


def parameter_names():
    names = []
    for cell in ("ota1", "ota2"):
        names += gain_names(cell) + limit_names(cell)
    return names + ["comparator_offset_mv"]


# ---------------------------------------------------------------- printed figures
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def parse_figures(text, names):
    """Values of the wanted names among the 'name = value' lines of a log."""
    wanted = set(names)
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0] not in wanted:
            continue
        match = FIGURE.match(line)
        if not match:
            raise BlockError(f"line {number}: garbled figure: {line.strip()!r}")
        name = match.group(1)
        try:
            value = float(match.group(2))
        except ValueError:
            raise BlockError(f"line {number}: {name} is not a number: {match.group(2)!r}") from None
        if not math.isfinite(value):
            raise BlockError(f"line {number}: {name} is not finite: {match.group(2)}")
        if name in figures:
            raise BlockError(f"line {number}: {name} printed twice")
        figures[name] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise BlockError("missing figures: " + ", ".join(missing))
    return figures


# ---------------------------------------------------------------- comparator crossing
def crossing(probes, resolution):
    """Input at which the decision flips, from (input, bit) pairs.

    Every input that gave a 1 must lie above every input that gave a 0, and
    the closest pair must be no further apart than the resolution.
    """
    zeros = [value for value, bit in probes if bit == 0]
    ones = [value for value, bit in probes if bit == 1]
    if len(zeros) + len(ones) != len(probes):
        raise BlockError("a decision is neither 0 nor 1")
    if not zeros or not ones:
        raise BlockError("the decision never flipped over the searched inputs")
    below, above = max(zeros), min(ones)
    if below >= above:
        raise BlockError(f"decisions are not monotonic: 0 at {below:g}, 1 at {above:g}")
    if above - below > resolution:
        raise BlockError(f"crossing found only to {above - below:g}, {resolution:g} needed")
    return (below + above) / 2


def decision(q, vdd):
    """Bit held by the latch, or an error if q sits between the rails."""
    if q > (1 - RAIL_FRACTION) * vdd:
        return 1
    if q < RAIL_FRACTION * vdd:
        return 0
    raise BlockError(f"comparator undecided, q = {q:g} V of {vdd:g} V")


# ---------------------------------------------------------------- ngspice
FAILURE = re.compile(r"^\s*error\b|timestep too small|simulation\(s\) aborted|"
                     r"no such vector|singular matrix|\bfailed!", re.IGNORECASE)


def environment_file(name):
    path = os.environ.get(name)
    if not path:
        raise BlockError(f"${name} is not set")
    if not os.path.isfile(path):
        raise BlockError(f"${name} names no file: {path}")
    return path


def deck_text(title, body):
    header = environment_file("SIGNOFF_HEADER")
    netlist = environment_file("SIGNOFF_NETLIST")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def run_deck(folder, name, title, body):
    """Write and run one deck; its log, or an error if the run failed."""
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(deck, "w") as handle:
        handle.write(deck_text(title, body))
    code = ngspice.run(deck, log)
    with open(log) as handle:
        text = handle.read()
    if code != 0:
        raise BlockError(f"{name}: ngspice exited with {code}; see {log}")
    for line in text.splitlines():
        if FAILURE.search(line):
            raise BlockError(f"{name}: {line.strip()}; see {log}")
    return text


def figures_of(name, text, names):
    try:
        return parse_figures(text, names)
    except BlockError as error:
        raise BlockError(f"{name}: {error}") from None


# ---------------------------------------------------------------- OTA decks
# Loads of the transfer phase. Only the DC gain and the static output limits
# are read from these decks, so the capacitors need not be the integrators'
# own; ota2_ac holds integrator2_network itself.
OTA1_LOAD = """
* integrating capacitor, 14 pF
xci       vg     out    sky130_fd_pr__cap_mim_m3_1 w=83.5 l=83.5
cci       out    0      140f

* sampling capacitor and its switch, 2 pF
xcs       vg     csb    sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
ccs       csb    0      20f
xsn       csb    vdd    ref    0      sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp       csb    0      ref    vdd    sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cvg       vg     0      0.4p

* integrator 2 sampling capacitor and estimates on out, 1 pF
vcm2src   vcm2x  0      {vcm}
rcm2      vcm2x  vcm2   100
xs2n      out    vdd    s2     0      sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2p      out    0      s2     vdd    sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2       s2     vcm2   sky130_fd_pr__cap_mim_m3_1 w=18.56 l=18.56
cout      out    0      0.3p
"""

OTA2_LOAD = """
* integrating capacitor, 1.4 pF
xci       vg     out    sky130_fd_pr__cap_mim_m3_1 w=26.31 l=26.31
cci       out    0      14f

* input and DAC capacitors and their switch, 1.1 pF
xcs       vg     csb    sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
ccs       csb    0      11f
xsn       csb    vdd    ref    0      sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp       csb    0      ref    vdd    sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cvg       vg     0      0.1p

* comparator input and wire on out
xcomp     out    0      sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
cout      out    0      20f
"""

OTA_DECK = """
* supplies and references
vdda      vdda   0      {vdd}
vddg      vdd    0      {vdd}
vcmsrc    vcmx   0      {vcm}
rcm       vcmx   inp    100
vrefsrc   vrefx  0      {vcm}
rref      vrefx  ref    100

* bias on its own supply
vddb      vddb   0      {vdd}
xbias     @BIAS@ vddb 0  bias

* device under test
xdut      inp    inn    out    ibias  vdda   0      @CELL@

* loop-gain probe
vprobe    inn    vg     0      ac     1

* DC feedback, open at AC, and the open-loop drive of the limits
vlevel    out    fb     0
lfb       fb     fbl    1e12
ropen     fbl    vg     1
rforce    vg     force  1e15
vforce    inp    force  0
@LOAD@
.control
set num_threads=1
save v(out) v(inp) v(inn) v(vcmx)

* gain against output level
let index = 0
foreach name @INDICES@
  let level = @FIRST@ + @STEP@*index
  alter vlevel dc = $&level
  ac lin 1 1 1
  let gain = db(v(out)/(v(inp) - v(inn)))
  echo "@CELL@_gain_db_$name = $&gain"
  let index = index + 1
end

* output limits, open loop
* ropen opens the feedback and rforce holds inn at inp - vforce. The load is
* capacitive only, so out settles where the output devices carry no current:
* the limit is the static swing at 100 mV of overdrive, not a slewing figure.
alter ropen = 1e15
alter rforce = 1
alter vforce dc = @OVERDRIVE@
op
let swing = v(out) - v(vcmx)
echo "@CELL@_out_high = $&swing"
alter vforce dc = -@OVERDRIVE@
op
let swing = v(out) - v(vcmx)
echo "@CELL@_out_low = $&swing"
.endc
.end
"""


def ota_deck(cell):
    load = {"ota1": OTA1_LOAD, "ota2": OTA2_LOAD}[cell]
    bias = {"ota1": "ibias ibias_spare", "ota2": "ibias_spare ibias"}[cell]
    indices = " ".join(f"{index:02d}" for index in range(LEVEL_COUNT))
    replacements = {"@LOAD@": load, "@BIAS@": bias, "@CELL@": cell, "@INDICES@": indices,
                    "@FIRST@": repr(LEVEL_FIRST_V), "@STEP@": repr(LEVEL_STEP_V),
                    "@OVERDRIVE@": repr(OVERDRIVE_V)}
    body = OTA_DECK
    for key, value in replacements.items():
        body = body.replace(key, value)
    return body


def characterise_ota(folder, cell):
    name = f"{cell}_blocks"
    text = run_deck(folder, name, f"{name}: gain against output level, output limits",
                    ota_deck(cell))
    return figures_of(name, text, gain_names(cell) + limit_names(cell))


# ---------------------------------------------------------------- comparator deck
COMPARATOR_DECK = """
.param level = 0
.param tfall = 300n

* supplies
vdd      vdd      0        {vdd}
vddcmp   vddc     0        {vdd}

* clock, high from the start, one falling edge
vclk     clks     0        pulse({vdd} 0 {tfall} 5n 5n 1 2)
rclk     clks     clk      50

* references
vvcm     vcms     0        {vcm}
rvcm     vcms     vcm      100
vvrefp   vrefps   0        {vcm+0.4}
rvrefp   vrefps   vrefp    100
vvrefn   vrefns   0        {vcm-0.4}
rvrefn   vrefns   vrefn    100

* out2 source, integrator 2 held in phase 2 and closed at DC by rdc
vset     sets     0        {vcm+level}
rset     sets     set      100
xbias    ibias1   ibias2   vdd      0        bias
xnetwork vcm vcm vrefp vrefn vg2 out2
+        0 vdd 0 vdd vdd 0 vdd 0 0 vdd 0 vdd 0
+        cin_bot cd_bot vdd 0  integrator2_network
xota2    set      vg2      out2     ibias2   vdd      0        ota2
rdc      out2     vg2      50k

* integrator 2 estimates
ccin     cin_bot  0        7f
ccd      cd_bot   0        4f
cvg2     vg2      0        12f
cout2    out2     0        12f

* top-level estimates
cwire    out2     0        12f
cib1     ibias1   0        42f
cib2     ibias2   0        42f

* ota1 reference diode on ibias1
xref1    ibias1   ibias1   vdd      vdd  sky130_fd_pr__pfet_01v8  w=4  l=2  nf=2  ad=1.16  as=1.16  pd=9.16  ps=9.16

* devices
xdut     out2 vcm clkc q qb ready vddc 0  comparator
xgen     clk q qb ready p1 p1b p1d p1db p2 p2b p2d p2db clkc
+        ar1 ar1b ar0 ar0b br1 br1b br0 br0b vdd 0  phase_generator

* transmission-gate gates and wire
xcp1     p1       0        sky130_fd_pr__cap_mim_m3_1  w=5.42  l=5.42
xcp1b    p1b      0        sky130_fd_pr__cap_mim_m3_1  w=5.42  l=5.42
xcp1d    p1d      0        sky130_fd_pr__cap_mim_m3_1  w=5.42  l=5.42
xcp1db   p1db     0        sky130_fd_pr__cap_mim_m3_1  w=5.42  l=5.42
xcp2     p2       0        sky130_fd_pr__cap_mim_m3_1  w=5.42  l=5.42
xcp2b    p2b      0        sky130_fd_pr__cap_mim_m3_1  w=5.42  l=5.42
xcp2d    p2d      0        sky130_fd_pr__cap_mim_m3_1  w=5.42  l=5.42
xcp2db   p2db     0        sky130_fd_pr__cap_mim_m3_1  w=5.42  l=5.42

* DAC selects
xcar1    ar1      0        sky130_fd_pr__cap_mim_m3_1  w=2.71  l=2.71
xcar1b   ar1b     0        sky130_fd_pr__cap_mim_m3_1  w=2.71  l=2.71
xcar0    ar0      0        sky130_fd_pr__cap_mim_m3_1  w=2.71  l=2.71
xcar0b   ar0b     0        sky130_fd_pr__cap_mim_m3_1  w=2.71  l=2.71
xcbr1    br1      0        sky130_fd_pr__cap_mim_m3_1  w=2.71  l=2.71
xcbr1b   br1b     0        sky130_fd_pr__cap_mim_m3_1  w=2.71  l=2.71
xcbr0    br0      0        sky130_fd_pr__cap_mim_m3_1  w=2.71  l=2.71
xcbr0b   br0b     0        sky130_fd_pr__cap_mim_m3_1  w=2.71  l=2.71

* comparator clock wire
xcclkc   clkc     0        sky130_fd_pr__cap_mim_m3_1  w=2.21  l=2.21

* As in the comparator_decision bench, trtol = 1 keeps ngspice from stepping
* over the evaluate edge.
.options trtol=1

.control
set num_threads=1
save v(vdd) v(clkc) v(q) v(out2) v(vcm)

* search on the nominal level
* The window starts at +/- @HALF@ V. While both ends decide alike it slides
* one width towards the flip, at most @SHIFTS@ times, and then it is halved
* @BISECTIONS@ times. Every probe starts from a fresh operating point, so the
* latch holds no earlier decision.
let low = -@HALF@
let high = @HALF@
let lowbit = 0
let highbit = 0
let role = 0
let highknown = 0
let shifts = 0
let halvings = 0
let step = 0
while halvings lt @BISECTIONS@
  if role eq 0
    let level = low
  end
  if role eq 1
    let level = high
  end
  if role eq 2
    let level = (low + high)/2
  end
  alterparam level = $&level
  reset
  tran 1n @STOP@ 0 20n

  * input before the edge, bit after it
  let vhalf = v(vdd)[0]/2
  let vlow = v(vdd)[0]/10
  let diff = v(out2) - v(vcm)
  meas tran start when v(clkc)=$&vlow rise=1
  meas tran edge when v(clkc)=$&vhalf rise=1
  let before = start - 2n
  let after = edge + @SETTLE@
  meas tran input find diff at=$&before
  meas tran latched find v(q) at=$&after
  let bit = latched gt vhalf
  let supply = v(vdd)[0]
  let inputmv = input*1e3
  echo "probe_diff_mv_$&step = $&inputmv"
  echo "probe_q_$&step = $&latched"
  echo "probe_vdd_$&step = $&supply"
  let step = step + 1

  * next level
  if role eq 2
    if bit
      let high = level
    else
      let low = level
    end
    let halvings = halvings + 1
  else
    if role eq 0
      let lowbit = bit
    else
      let highbit = bit
    end
    if highknown eq 0
      let role = 1
      let highknown = 1
    else
      if lowbit ne highbit
        let role = 2
      else
        if shifts ge @SHIFTS@
          let halvings = @BISECTIONS@
        else
          let shifts = shifts + 1
          if bit
            let high = low
            let low = low - @WIDTH@
            let role = 0
          else
            let low = high
            let high = high + @WIDTH@
            let role = 1
          end
        end
      end
    end
  end
end
echo "probe_count = $&step"
.endc
.end
"""


def comparator_deck():
    replacements = {"@HALF@": repr(WINDOW_V / 2), "@WIDTH@": repr(WINDOW_V),
                    "@SHIFTS@": str(SHIFTS), "@BISECTIONS@": str(BISECTIONS),
                    "@STOP@": "450n", "@SETTLE@": "100n"}
    body = COMPARATOR_DECK
    for key, value in replacements.items():
        body = body.replace(key, value)
    return body


def characterise_comparator(folder):
    name = "comparator_blocks"
    text = run_deck(folder, name, f"{name}: input offset by bisection", comparator_deck())
    count = figures_of(name, text, ["probe_count"])["probe_count"]
    if count != int(count) or not 2 <= count <= 2 + SHIFTS + BISECTIONS:
        raise BlockError(f"{name}: {count:g} probes")
    figures = figures_of(name, text, probe_names(int(count)))
    probes = []
    for step in range(int(count)):
        bit = decision(figures[f"probe_q_{step}"], figures[f"probe_vdd_{step}"])
        probes.append((figures[f"probe_diff_mv_{step}"], bit))
    try:
        offset = crossing(probes, RESOLUTION_MV)
    except BlockError as error:
        raise BlockError(f"{name}: {error}") from None
    return {"comparator_offset_mv": offset}


# ---------------------------------------------------------------- all blocks
def characterise_blocks(folder):
    """Every block parameter of the model by name; decks and logs go in folder."""
    os.makedirs(folder, exist_ok=True)
    parameters = {}
    parameters.update(characterise_ota(folder, "ota1"))
    parameters.update(characterise_ota(folder, "ota2"))
    parameters.update(characterise_comparator(folder))
    return parameters


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("blocks: $SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        parameters = characterise_blocks(folder)
    except BlockError as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    for name in parameter_names():
        print(f"{name} = {parameters[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
