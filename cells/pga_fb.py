#-------------------------------------------------------------------------------
# pga_fb.py             writes pga_fb.spice, the 404-unit PGA string
#-------------------------------------------------------------------------------
"""Write cells/pga_fb.spice: python3 cells/pga_fb.py > cells/pga_fb.spice"""

UNITS = 404
TAPS = (202, 167, 135, 106, 81, 61, 45, 33)
UNIT = "rppd  w=4u  l=1.255u  b=0"

HEAD = """\
*-------------------------------------------------------------------------------
* pga_fb.spice         PGA feedback string and tap switches
*-------------------------------------------------------------------------------
* Written by cells/pga_fb.py. Change the script, not this file.
.subckt pga_fb VDD VSS IN OUT INN S0 S1 S2 S3 S4 S5 S6 S7
+ SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7

* ---- tap switches -----------------------------------------------------------
* The switches sit at the virtual ground, where their on-resistance (2.8 kOhm
* at tt, NMOS half only at VCM) sets no gain error. Small devices keep the INN
* load from this side at 0.14 pF."""

STRING = """
* ---- string -----------------------------------------------------------------
* 404 units of 98.9 Ohm (w=4u l=1.255u with heads, 260 Ohm/sq), gain (404-n)/n"""

LOADS = """
* ---- estimated wire loads ---------------------------------------------------
CWINN  INN  VSS  30f    ; tap bus to the op-amp input"""


def node(unit):
    if unit == 0:
        return "IN"
    if unit == UNITS:
        return "OUT"
    if unit in TAPS:
        return f"T{TAPS.index(unit)}"
    return f"N{unit}"


def netlist():
    lines = [HEAD]
    for code, unit in enumerate(TAPS):
        tap = f"T{code}"
        lines.append(f"XMN{code}  {tap:<5} S{code}   INN  VSS  sg13_lv_nmos  w=1u    l=0.13u  ng=1"
                     f"   ; code {code}, {unit} units from IN")
        lines.append(f"XMP{code}  {tap:<5} SB{code}  INN  VDD  sg13_lv_pmos  w=1u    l=0.13u  ng=1")
    lines.append(STRING)
    for unit in range(UNITS):
        lines.append(f"XR{unit + 1:<4} {node(unit):<5} {node(unit + 1):<5} VSS  {UNIT}")
    lines.append(LOADS)
    for code in range(len(TAPS)):
        lines.append(f"CWT{code}   {'T' + str(code):<5} VSS  5f")
    lines.append("")
    lines.append(".ends pga_fb")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    print(netlist(), end="")
