SECTIONS = 10
SECTION_OHMS = 7.0
SECTION_FF = 20.0
CLOCK_PINS = 64
CLOCK_PIN_FF = 2.8

PERIOD_NS = 25.0
EDGE_NS = 0.05
DRIVER = "sg13g2_buf_2"


def total_ff(scale=1.0):
    return scale * (SECTIONS * SECTION_FF + CLOCK_PINS * CLOCK_PIN_FF)


# The clock pins are spread evenly over the section ends, so each end carries a tenth of them.
def subcircuit(name="spine", scale=1.0):
    end_ff = scale * (SECTION_FF + CLOCK_PINS * CLOCK_PIN_FF / SECTIONS)
    lines = [f".subckt {name} near far"]
    for section in range(1, SECTIONS + 1):
        start = "near" if section == 1 else f"n{section - 1}"
        end = "far" if section == SECTIONS else f"n{section}"
        lines.append(f"r{section} {start} {end} {SECTION_OHMS:g}")
        lines.append(f"c{section} {end} 0 {end_ff:.6g}f")
    lines.append(f".ends {name}")
    return lines
