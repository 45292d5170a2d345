"""Type out levelshift.sch and pumpstage.sch from one table of sizes."""
import json, sys
from pathlib import Path
from schgen import Sheet

SIZES = {
    "pump_units": 44, "pump_side": 30,
    "aux_units": 2, "aux_side": 6,
    "boot_units": 13, "boot_side": 10,
    "input_w": 40, "input_nf": 8, "output_w": 40, "output_nf": 8,
    "restore_w": 0.42, "restore_l": 1, "restore_gate": "IN", "clamp_w": 0.42, "clamp_l": 2,
    "bypass_w": 50, "bypass_nf": 10, "bypass_up_w": 0.42, "bypass_up_l": 1, "bypass_down_w": 2,
    "n1_w": 6, "p1_w": 4, "p2_w": 20, "p2_nf": 4,
}


def mim_value(side, units):
    return units * (side * side * 2e-15 + 2 * side * 0.38e-15)


def levelshift(size, folder):
    sheet = Sheet()
    sheet.text("Level shifter", 0, -300, 0.4)
    sheet.text("typed out by scripts/pumpcore_cells.py", 0, -260)
    for x, (kind, net) in enumerate([("ipin", "BS"), ("ipin", "PD"), ("opin", "AUX"), ("iopin", "VDD"), ("iopin", "VSS")]):
        sheet.port(kind, net, 0, -200 + 40 * x)
    boot = mim_value(size["boot_side"], size["boot_units"])
    sheet.mos("pmos", "pfet_g5v0d10v5", "P1", 300, -200, {"S": "VDD", "G": "AUX", "D": "A", "B": "A"},
              size["p1_w"], 0.5, 1, "W=4: refills A within a half period")
    sheet.mos("pmos", "pfet_g5v0d10v5", "P2", 300, 0, {"S": "A", "G": "PD", "D": "AUX", "B": "A"},
              size["p2_w"], 0.5, size["p2_nf"], "W=20: AUX at 90% of VDD in 1.6 ns after PD falls at ss_cold (4 ns allowed)")
    sheet.mos("nmos", "nfet_g5v0d10v5", "N1", 300, 200, {"D": "AUX", "G": "PD", "S": "VSS", "B": "VSS"},
              size["n1_w"], 0.5, 1, "W=6: AUX to VSS in about 1 ns")
    sheet.mim("CB", 700, -100, "A", "BS", size["boot_side"], size["boot_side"], size["boot_units"],
              f"bootstrap, {boot * 1e12:.2f} pF: AUX swing about 0.95 of 2VDD against the AUX load")
    sheet.wire_load("CW1", 700, 100, "BS", f"{boot * 0.01 * 1e12:.3f}p")
    sheet.wire_load("CW2", 900, 100, "A", "30f")
    sheet.wire_load("CW3", 1100, 100, "AUX", "60f")
    sheet.text("P1 and P2 see 2VDD from gate to source, so both are 5 V devices in a well on A", 0, 320)
    sheet.write(Path(folder, "levelshift.sch"))


def pumpstage(size, folder):
    sheet = Sheet()
    sheet.text("Pump stage", 0, -400, 0.4)
    sheet.text("typed out by scripts/pumpcore_cells.py", 0, -360)
    for x, (kind, net) in enumerate([("ipin", "IN"), ("opin", "OUT"), ("ipin", "CKA"), ("ipin", "CKB"),
                                     ("ipin", "AUXA"), ("ipin", "AUXB"), ("ipin", "BYP"), ("iopin", "BGI"), ("iopin", "BG"), ("iopin", "VSS")]):
        sheet.port(kind, net, 0, -300 + 40 * x)
    lvt = "pfet_01v8_lvt"
    for column, side in enumerate("AB"):
        other = "B" if side == "A" else "A"
        left = 300 + 900 * column
        sheet.mos("pmos", lvt, f"MI{side}", left, -300, {"S": "IN", "G": f"G{side}", "D": f"P{side}", "B": "OUT"},
                  size["input_w"], 0.35, size["input_nf"], "W=40: about 0.1 V drop at 250 uA, ss_cold")
        sheet.mos("pmos", lvt, f"MO{side}", left, -100, {"S": f"P{side}", "G": f"P{other}", "D": "OUT", "B": "OUT"},
                  size["output_w"], 0.35, size["output_nf"], "W=40: kicked node within 0.2 V of the well at the limited current")
        gate = "IN" if size["restore_gate"] == "IN" else f"P{other}"
        well = f"P{side}"
        sheet.mos("pmos", lvt, f"MR{side}", left, 100, {"S": f"P{side}", "G": gate, "D": f"G{side}", "B": well},
                  size["restore_w"], size["restore_l"], 1, f"weak on purpose: restores G{side} to P{side} over a half period but keeps the AUX step that comes before P{side} falls; own well on P{side}, since G{side} falls more than VDD below OUT")
        sheet.mos("nmos", "nfet_g5v0d10v5", f"MC{side}", left, 300, {"D": "IN", "G": "IN", "S": f"G{side}", "B": "VSS"},
                  size["clamp_w"], size["clamp_l"], 1, f"clamp: holds G{side} within one 5 V NMOS threshold of IN (0.8 V to 1.4 V at 0.3 uA with body effect, device probe in the design review), so MI{side} keeps its oxide at start-up; n+ only, so no p+ junction on IN in the well on P{side}")
        pump = mim_value(size["pump_side"], size["pump_units"])
        aux = mim_value(size["aux_side"], size["aux_units"])
        sheet.mim(f"CP{side}", left + 400, -200, f"P{side}", f"CK{side}", size["pump_side"], size["pump_side"], size["pump_units"],
                  f"pump, {pump * 1e12:.1f} pF: droop under 0.2 V at 10 pC")
        sheet.mim(f"CA{side}", left + 400, 100, f"G{side}", f"AUX{side}", size["aux_side"], size["aux_side"], size["aux_units"],
                  f"aux, {aux * 1e12:.3f} pF: about 0.8 of the AUX swing onto G{side}")
        sheet.wire_load(f"CW{1 + 4 * column}", left + 600, -200, f"CK{side}", f"{pump * 0.01 * 1e12:.3f}p")
        sheet.wire_load(f"CW{2 + 4 * column}", left + 600, 0, f"P{side}", "300f")
        sheet.wire_load(f"CW{3 + 4 * column}", left + 600, 200, f"G{side}", "15f")
        sheet.wire_load(f"CW{4 + 4 * column}", left + 600, 400, f"AUX{side}", f"{aux * 0.01 * 1e12:.4f}p")
    sheet.wire_load("CW9", 0, 200, "OUT", "80f")

    # bypass from IN to OUT while BYP is high
    sheet.mos("pmos", "pfet_g5v0d10v5", "MBP", 2300, -300, {"S": "IN", "G": "BG", "D": "OUT", "B": "OUT"},
              size["bypass_w"], 0.5, size["bypass_nf"], "W=50: 430 Ohm at ss_cold with 1.6 V of gate drive, under 0.2 V at the first refill of the next stage; 5 V device, its gate swings to OUT")
    sheet.mos("pmos", "pfet_g5v0d10v5", "MBU", 2300, 0, {"S": "OUT", "G": "BYP", "D": "BG", "B": "OUT"},
              size["bypass_up_w"], size["bypass_up_l"], 1, "weak: loses to MBN when BYP rises with OUT still high")
    sheet.mos("nmos", "nfet_g5v0d10v5", "MBN", 2300, 200, {"D": "BG", "G": "BYP", "S": "BGI", "B": "VSS"},
              size["bypass_down_w"], 0.5, 1, "pulls BG down into BGI: the next stage's bypass gate in stage 1, a 50 nA sink in the last stage, so stage 1 bypasses only once the last stage does")
    sheet.wire_load("CW10", 2600, 0, "BG", "10f")
    sheet.text("MIA, MIB, MOA, MOB and MBP sit in the stage n-well on OUT; MRA in a well on PA and MRB in a well on PB; the clamps MCA and MCB are 5 V NMOS in the substrate", 0, 300)
    sheet.write(Path(folder, "pumpstage.sch"))


if __name__ == "__main__":
    size = dict(SIZES)
    if len(sys.argv) > 2:
        size.update(json.loads(sys.argv[2]))
    levelshift(size, sys.argv[1])
    pumpstage(size, sys.argv[1])
