"""Miswired BJT arrays"""

MODEL = "sky130_fd_pr__pnp_05v5_W3p40L3p40"


def miswired(units):
    """The array with only `units` Q2 units on E2, the rest with emitters on VSS."""
    lines = [f"* BJT array miswired as 1:{units}", ".subckt bjt_array E1 E2 VSS", f"XQ1 VSS VSS E1 {MODEL}"]
    for index, letter in enumerate("ABCDEFGH"):
        emitter = "E2" if index < units else "VSS"
        lines.append(f"XQ2{letter} VSS VSS {emitter} {MODEL}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
