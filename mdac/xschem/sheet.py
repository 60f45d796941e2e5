def stub(x, y, dx, dy, net, index):
    """A short wire from a pin to a net label."""
    return [f"N {x} {y} {x + dx} {y + dy} {{lab={net}}}",
            f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {1 if dx < 0 else 0} {{name=l{index} sig_type=std_logic lab={net}}}"]


def symbol(ports):
    """Symbol text for a subcircuit with ports as (net, ipin/opin/iopin), inputs left, outputs right and the
    rails on top and bottom."""
    inputs = [p for p in ports if p[1] == "ipin"]
    outputs = [p for p in ports if p[1] == "opin"]
    height = 20 * max(len(inputs), len(outputs)) + 40
    lines = ["v {xschem version=3.4.4 file_version=1.2}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "G {}", "V {}", "S {}", "E {}",
             f"P 4 5 -80 -20 80 -20 80 {height} -80 {height} -80 -20 {{}}",
             "T {@symname} -40 -40 0 0 0.3 0.3 {}", "T {@name} -40 -60 0 0 0.3 0.3 {}"]
    places = {}
    for index, (net, _) in enumerate(inputs):
        places[net] = (-100, 20 * index, "in")
    for index, (net, _) in enumerate(outputs):
        places[net] = (100, 20 * index, "out")
    places["VDD"] = (0, -40, "inout")
    places["VSS"] = (0, height + 20, "inout")

    # Pins go in port order, because xschem takes the subcircuit's port order from the symbol.
    for net, _ in ports:
        x, y, direction = places[net]
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={net} dir={direction}}}")
        edge = -80 if x < 0 else 80 if x > 0 else 0
        if x:
            lines.append(f"L 4 {x} {y} {edge} {y} {{}}")
        else:
            lines.append(f"L 4 0 {y} 0 {-20 if y < 0 else height} {{}}")
        lines.append(f"T {{{net}}} {edge + (5 if x < 0 else -5)} {y - 6} 0 {1 if x > 0 else 0} 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"

