"""Chopper driver sizes"""

from sizing.device import Device

CELL = "chopdrv"
NMOS = "nfet_01v8"
PMOS = "pfet_01v8"
CAPACITOR = "cap_mim_m3_1"

# Plain logic at the kit's shortest length, regular threshold so that nothing leaks with EN low
LOGIC_LENGTH_UM = 0.15
LOGIC_N_UM = 0.42
LOGIC_P_UM = 0.84

# Delay stages: a starved inverter into a MIM plate, then a plain inverter. The p half is wider by
# the hole mobility ratio, so that both edges of a stage take about the same time. 0.42/2 um and
# 1.5/2 um into 6 x 6 um give about 4 ns a stage at tt, 2.4 ns at ff, -40 C and 8 to 13 ns at ss,
# so a whole toggle takes 7 to 40 ns, short against the microseconds of settling after it. Each gap
# between phase edges must outlast the edges themselves: at ff, -40 C the least gap, counted at 10%
# and 90% of the swing, is still 1.7 ns.
DELAY_STAGES = 3
DELAY_LENGTH_UM = 2.0
DELAY_N_UM = 0.42
DELAY_P_UM = 1.5
DELAY_PLATE_UM = 6.0

# Drain-phase drivers: each drives four drain switches of 26.8/0.35 um, about 0.4 pF, in about 1 ns
DRAIN_DRIVER_N_UM = 3.0
DRAIN_DRIVER_P_UM = 6.0

# IN1's inverter: it drives two input switches, about 0.15 pF. The NOR4 drives IN0 itself.
INPUT_DRIVER_N_UM = 0.84
INPUT_DRIVER_P_UM = 1.68

# Four-input gates: the series half is widened by the number of devices in series
GATE4_SERIES = 4


def inverter(name, width_n, width_p, length, reason):
    return [Device(CELL, f"{name}N", NMOS, width_n, length, reason),
            Device(CELL, f"{name}P", PMOS, width_p, length, reason)]


def devices():
    short = LOGIC_LENGTH_UM
    found = []

    # input buffer
    found += inverter("MBUF1", LOGIC_N_UM, LOGIC_P_UM, short, "STATE inverter, one gate load on the pin")
    found += inverter("MBUF2", LOGIC_N_UM, LOGIC_P_UM, short, "S0 to the chain and the input-phase gates")

    # delay chain
    for stage in range(1, DELAY_STAGES + 1):
        found += inverter(f"MDEL{stage}", DELAY_N_UM, DELAY_P_UM, DELAY_LENGTH_UM,
                          f"starved stage {stage}: its current into the plate sets the delay")
        found.append(Device(CELL, f"C{stage}", CAPACITOR, DELAY_PLATE_UM, DELAY_PLATE_UM,
                            f"stage {stage} plate, about 75 fF"))
        found += inverter(f"MRES{stage}", LOGIC_N_UM, LOGIC_P_UM, short, f"restores the edge of stage {stage}")
    for stage in (1, 2):
        found += inverter(f"MINV{stage}", LOGIC_N_UM, LOGIC_P_UM, short, f"S{stage} inverted for phase 1")

    # drain phases: NAND2, then the driver
    for phase in (0, 1):
        for place in (1, 2):
            found.append(Device(CELL, f"MNAND{phase}N{place}", NMOS, 2 * LOGIC_N_UM, short,
                                f"phase {phase} drain NAND, series half, twice the unit"))
            found.append(Device(CELL, f"MNAND{phase}P{place}", PMOS, LOGIC_P_UM, short,
                                f"phase {phase} drain NAND, parallel half"))
        found += inverter(f"MDRV{phase}", DRAIN_DRIVER_N_UM, DRAIN_DRIVER_P_UM, short,
                          f"DRAIN{phase}B driver, four drain switches in about 1 ns")

    # drain phase 1 seen on, for the input gates
    found += inverter("MSEEN1", LOGIC_N_UM, LOGIC_P_UM, short, "reads DRAIN1B back")

    # input phase 1: NAND4 to IN1B, inverter to IN1
    for place in range(1, GATE4_SERIES + 1):
        found.append(Device(CELL, f"MCLOSE1N{place}", NMOS, GATE4_SERIES * LOGIC_N_UM, short,
                            "IN1B NAND4, series half, four times the unit"))
        found.append(Device(CELL, f"MCLOSE1P{place}", PMOS, LOGIC_P_UM, short,
                            "IN1B NAND4, parallel half: opens fast"))
    found += inverter("MOUT1", INPUT_DRIVER_N_UM, INPUT_DRIVER_P_UM, short, "IN1 from IN1B, two input switches")

    # input phase 0: NOR4 to IN0
    for place in range(1, GATE4_SERIES + 1):
        found.append(Device(CELL, f"MCLOSE0N{place}", NMOS, LOGIC_N_UM, short,
                            "IN0 NOR4, parallel half: opens fast"))
        found.append(Device(CELL, f"MCLOSE0P{place}", PMOS, GATE4_SERIES * LOGIC_P_UM, short,
                            "IN0 NOR4, series half, four times the unit"))
    return found
