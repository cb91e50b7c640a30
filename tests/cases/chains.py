"""Resistor strings for the segment chain check, written here."""

MODEL = "sky130_fd_pr__res_high_po_0p35"

STRING = f"""* three segments from R to VSS, listed out of order
XRB_2 RB1 RB2 VSS {MODEL} l=40
XM1 PBIAS G R VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4 nf=1
XRB_1 R RB1 VSS {MODEL} l=40
XRB_3 RB2 VSS VSS {MODEL} l=20
"""

# extracted order of terminals is free, and net names are Magic's
EXTRACTED = f"""* the same string as Magic names it
X7 net_3 VSS VSS {MODEL} l=20
X2 net_1 net_9 VSS {MODEL} l=40
X5 net_3 net_9 VSS {MODEL} l=40
"""

BRANCHED = STRING + f"XRB_4 RB1 VDD VSS {MODEL} l=40\n"
UNREAD = STRING.replace("l=20", "l=twenty")
APART = STRING + f"XRB_9 A9 B9 VSS {MODEL} l=40\n"
