"""Type out levelshift.sch and pumpstage.sch from one table of sizes."""
import json, sys
from pathlib import Path
from schgen import Sheet

SIZES = {
    "pump_units": 33, "pump_side": 30,
    "aux_units": 2, "aux_side": 6,
    "boot_units": 13, "boot_side": 10,
    "input_w": 40, "input_nf": 8, "output_w": 40, "output_nf": 8,
    "restore_w": 2, "restore_l": 0.5, "restore_gate": "IN", "clamp_w": 0.42, "clamp_l": 2,
    "bypass_w": 50, "bypass_nf": 10, "bypass_up_w": 0.42, "bypass_up_l": 1, "bypass_down_w": 2,
    "n1_w": 6, "p1_w": 4, "p2_w": 20, "p2_nf": 4,
}


def mim_value(side, units):
    return units * (side * side * 2e-15 + 2 * side * 0.38e-15)


def mos(model, name, nets, width, length, fingers=1, note=None):
    return dict(model=model, name=name, nets=nets, W=width, L=length, nf=fingers, note=note)


def levelshift_devices(size):
    boot = mim_value(size["boot_side"], size["boot_units"])
    return {
        "P1": mos("pfet_g5v0d10v5", "P1", {"S": "VDD", "G": "AUX", "D": "A", "B": "A"}, size["p1_w"], 0.5, 1,
                  "W=4: refills A within a half period"),
        "P2": mos("pfet_g5v0d10v5", "P2", {"S": "A", "G": "PD", "D": "AUX", "B": "A"}, size["p2_w"], 0.5, size["p2_nf"],
                  "W=20: AUX at 90% of VDD in 1.6 ns after PD falls at ss_cold (4 ns allowed)"),
        "N1": mos("nfet_g5v0d10v5", "N1", {"D": "AUX", "G": "PD", "S": "VSS", "B": "VSS"}, size["n1_w"], 0.5, 1,
                  "W=6: AUX to VSS in about 1 ns"),
        "CB": dict(side=size["boot_side"], units=size["boot_units"],
                   note=f"bootstrap, {boot * 1e12:.2f} pF: AUX swing about 0.95 of 2VDD against the AUX load"),
    }


def pumpstage_devices(size):
    lvt = "pfet_01v8_lvt"
    pump = mim_value(size["pump_side"], size["pump_units"])
    aux = mim_value(size["aux_side"], size["aux_units"])
    sides = {}
    for number, side in enumerate("AB"):
        other = "B" if side == "A" else "A"
        gate = "IN" if size["restore_gate"] == "IN" else f"P{other}"
        sides[side] = {
            "MI": mos(lvt, f"MI{side}", {"S": "IN", "G": f"G{side}", "D": f"P{side}", "B": "OUT"},
                      size["input_w"], 0.35, size["input_nf"], "W=40: about 0.1 V drop at 250 uA, ss_cold"),
            "MO": mos(lvt, f"MO{side}", {"S": f"P{side}", "G": f"P{other}", "D": "OUT", "B": "OUT"},
                      size["output_w"], 0.35, size["output_nf"], "W=40: kicked node within 0.2 V of the well at the limited current"),
            "MR": mos(lvt, f"MR{side}", {"S": f"P{side}", "G": gate, "D": f"G{side}", "B": f"P{side}"},
                      size["restore_w"], size["restore_l"], 1,
                      f"W=2 L=0.5: pulls G{side} down to P{side} within about 1 ns after the bootstrap step, which holds the restore well within about 0.2 V at ff_hot; own well on P{side}, since G{side} falls more than VDD below OUT"),
            "MC": mos("nfet_g5v0d10v5", f"MC{side}", {"D": "IN", "G": "IN", "S": f"G{side}", "B": "VSS"},
                      size["clamp_w"], size["clamp_l"], 1,
                      f"clamp: holds G{side} within one 5 V NMOS threshold of IN (0.8 V to 1.4 V at 0.3 uA with body effect), so MI{side} keeps its oxide at start-up; n+ only, so no p+ on IN in the well on P{side}"),
            "CP": dict(side=size["pump_side"], units=size["pump_units"], note=f"pump, {pump * 1e12:.1f} pF: droop about 0.17 V at the 10 pC of the slow corners and 0.28 V at ff_hot"),
            "CA": dict(side=size["aux_side"], units=size["aux_units"], note=f"aux, {aux * 1e12:.3f} pF: about 0.8 of the AUX swing onto G{side}"),
        }
    bypass = {
        "MBP": mos("pfet_g5v0d10v5", "MBP", {"S": "IN", "G": "BG", "D": "OUT", "B": "OUT"}, size["bypass_w"], 0.5, size["bypass_nf"],
                   "W=50: 430 Ohm at ss_cold with 1.6 V of gate drive, under 0.2 V at the first refill of the next stage; 5 V device, its gate swings to OUT"),
        "MBU": mos("pfet_g5v0d10v5", "MBU", {"S": "OUT", "G": "BYP", "D": "BG", "B": "OUT"}, size["bypass_up_w"], size["bypass_up_l"], 1,
                   "weak: loses to MBN when BYP rises with OUT still high"),
        "MBN": mos("nfet_g5v0d10v5", "MBN", {"D": "BG", "G": "BYP", "S": "BGI", "B": "VSS"}, size["bypass_down_w"], 0.5, 1,
                   "pulls BG down into BGI: the next stage's bypass gate in stage 1, a 50 nA sink in the last stage, so stage 1 bypasses only once the last stage does"),
    }
    return sides, bypass


def levelshift(size, folder):
    device = levelshift_devices(size)
    sheet = Sheet("Level shifter", "scripts/pumpcore_cells.py")
    sheet.declare([("BS", "in"), ("PD", "in"), ("AUX", "out"), ("VDD", "inout"), ("VSS", "inout")])

    # P1 refills A from VDD, P2 over N1 drives AUX
    p1 = sheet.device(device["P1"], 400, 80)
    p2 = sheet.device(device["P2"], 400, 240)
    n1 = sheet.device(device["N1"], 400, 400)
    sheet.rail("VDD", 0, 380, 500)
    sheet.tap("VDD", 0, p1["S"])
    sheet.label("VDD", 380, 0, right=False)
    sheet.wire("A", p1["D"], (420, 160), p2["S"])
    sheet.wire("AUX", p2["D"], (420, 320), n1["D"])
    sheet.rail("VSS", 480, 380, 500)
    sheet.tap("VSS", 480, n1["S"])
    sheet.label("VSS", 380, 480, right=False)
    sheet.wire("PD", p2["G"], (380, 320), n1["G"])
    sheet.wire("PD", (380, 320), (200, 320))
    sheet.port("PD", 200, 320)

    # bootstrap from BS onto A
    cb = sheet.mim("CB", 160, 190, "A", "BS", device["CB"]["side"], device["CB"]["side"], device["CB"]["units"])
    sheet.note(device["CB"]["note"], 0, 560)
    sheet.wire("A", cb["c0"], (160, 160), (420, 160))
    sheet.wire("BS", cb["c1"], (160, 240), (0, 240))
    sheet.port("BS", 0, 240)

    # AUX out to the right, fed back to P1
    sheet.wire("AUX", (420, 320), (800, 320))
    sheet.port("AUX", 800, 320)
    sheet.label("AUX", p1["G"][0], p1["G"][1], right=False)

    sheet.text("P1 and P2 see 2VDD from gate to source, so both are 5 V devices in a well on A", 0, 600)
    sheet.write(Path(folder, "levelshift.sch"))


def pumpstage(size, folder):
    sides, bypass = pumpstage_devices(size)
    sheet = Sheet("Pump stage", "scripts/pumpcore_cells.py")
    sheet.declare([("IN", "in"), ("OUT", "out"), ("CKA", "in"), ("CKB", "in"), ("AUXA", "in"), ("AUXB", "in"),
                   ("BYP", "in"), ("BGI", "inout"), ("BG", "inout"), ("VSS", "inout")])

    for row, side in enumerate("AB"):
        device, top = sides[side], 700 * row
        gate, pump = f"G{side}", f"P{side}"

        # gate node: aux capacitor, clamp and restore beside the input switch gate
        ca = sheet.mim(f"CA{side}", 0, top + 30, gate, f"AUX{side}", device["CA"]["side"], device["CA"]["side"], device["CA"]["units"])
        sheet.note(device["CA"]["note"], -100, top + 320)
        mc = sheet.device(device["MC"], 200, top - 30, note_at=(-100, top + 400))
        mr = sheet.device(device["MR"], 400, top - 30, note_at=(-100, top + 440))
        mi = sheet.device(device["MI"], 700, top)
        sheet.wire(gate, ca["c0"], (100, top + 10), (180, top), mc["S"], mr["D"], mi["G"])
        sheet.wire("IN", mc["G"], (180, top - 60), mc["D"], (220, top - 100))
        sheet.wire(f"AUX{side}", ca["c1"], (0, top + 100), (-200, top + 100))
        sheet.port(f"AUX{side}", -200, top + 100)

        # pump node: input switch, pump capacitor, output switch
        cp = sheet.mim(f"CP{side}", 1000, top + 130, pump, f"CK{side}", device["CP"]["side"], device["CP"]["side"], device["CP"]["units"])
        sheet.note(device["CP"]["note"], 900, top + 360)
        mo = sheet.device(device["MO"], 1300, top + 130)
        sheet.wire(pump, mi["D"], (720, top + 100), (900, top + 110), cp["c0"], mo["S"])
        sheet.wire(f"CK{side}", cp["c1"], (1000, top + 200), (900, top + 210), (900, top + 250), (-200, top + 250))
        sheet.port(f"CK{side}", -200, top + 250)
        sheet.wire(f"AUX{side}", (-100, top + 100), (-100, top + 110))
        sheet.wire("OUT", mo["D"], (1320, top + 200), (1600, top + 200))
        sheet.wire("IN", mi["S"], (720, top - 100), (-200, top - 100))
        if side == "A":
            sheet.port("IN", -200, top - 100)
        else:
            sheet.label("IN", -200, top - 100, right=False)

    # OUT bus on the right
    sheet.wire("OUT", (1600, 200), (1600, 900))
    sheet.wire("OUT", (1600, 200), (1800, 200))
    sheet.port("OUT", 1800, 200)

    # bypass from IN to OUT while BYP is high
    top = 1400
    mbp = sheet.device(bypass["MBP"], 1000, top, note_at=(-200, top + 420))
    mbu = sheet.device(bypass["MBU"], 400, top)
    mbn = sheet.device(bypass["MBN"], 400, top + 160)
    sheet.wire("BG", mbu["D"], (420, top + 80), mbn["D"])
    sheet.wire("BG", (420, top + 80), (700, top + 90), (980, top + 80), (980, top), mbp["G"])
    sheet.wire("BGI", mbn["S"], (420, top + 300), (200, top + 300))
    sheet.port("BGI", 200, top + 300)
    sheet.wire("BG", (980, top + 80), (1300, top + 80))
    sheet.port("BG", 1300, top + 80)
    sheet.wire("BYP", mbu["G"], (380, top + 160), mbn["G"])
    sheet.wire("IN", mbp["S"], (1020, top - 100), (-200, top - 100))
    sheet.label("IN", -200, top - 100, right=False)
    sheet.wire("OUT", mbp["D"], (1020, top + 100), (1600, top + 100))
    sheet.label("OUT", 1600, top + 100)
    sheet.text("MIA, MIB, MOA, MOB and MBP sit in the stage n-well on OUT; MRA in a well on PA, MRB in a well on PB; the clamps MCA and MCB are 5 V NMOS in the substrate", -200, top + 500)
    sheet.write(Path(folder, "pumpstage.sch"))


if __name__ == "__main__":
    size = dict(SIZES)
    if len(sys.argv) > 2:
        size.update(json.loads(sys.argv[2]))
    levelshift(size, sys.argv[1])
    pumpstage(size, sys.argv[1])
