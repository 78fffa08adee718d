# Reference pump netlist tests

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PUMP = ROOT / "spice" / "iwake_pump.spice"
REFERENCE = ROOT / "spice" / "iwake_pump_ref.spice"
SIZE_KEYS = ("w", "l", "nf", "ad", "as", "pd", "ps", "m")
AUXILIARY_NODES = {"AX", "BX", "VAUX"}
ISLAND_NODES = {"PW1", "PW2", "PW3", "PWX"}
MIM_FF_PER_UM2 = 2.0


def read_subcircuit(path):
    """Return the element lines of the one subcircuit in a SPICE file."""
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    header = [line for line in lines if line.lower().startswith(".subckt")]
    if len(header) != 1:
        raise ValueError(f"{path.name}: expected one .subckt, found {len(header)}")
    return header[0].split()[2:], [line for line in lines if not line.startswith(".")]


def parse_element(line):
    tokens = line.split()
    parameters = {}
    positional = []
    for token in tokens[1:]:
        if "=" in token:
            key, value = token.split("=", 1)
            parameters[key.lower()] = value
        else:
            positional.append(token)
    return {"name": tokens[0].lower(), "nodes": positional[:-1] if tokens[0][0] in "xX" else positional[:2],
            "model": positional[-1] if tokens[0][0] in "xX" else None,
            "value": None if tokens[0][0] in "xX" else positional[2], "parameters": parameters}


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"cannot read the value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def elements(path):
    ports, lines = read_subcircuit(path)
    return ports, {element["name"]: element for element in map(parse_element, lines)}


def is_mos(element):
    return "fet_01v8" in (element["model"] or "")


def is_auxiliary(element):
    """An element of the auxiliary stage touches AX, BX or VAUX other than by a body."""
    nodes = element["nodes"][:3] if is_mos(element) else element["nodes"]
    return bool(AUXILIARY_NODES & set(nodes))


def is_selector(element):
    """A selector, a peak follower or an island wire load touches an island or a follower's inner node
    other than by a body."""
    nodes = element["nodes"][:3] if is_mos(element) else element["nodes"]
    return bool(ISLAND_NODES & set(nodes)) or any(node.lower().startswith("follow") for node in nodes)


def is_pump_only(element):
    return is_auxiliary(element) or is_selector(element)


def mim_per_phase(devices):
    totals = {}
    for device in devices.values():
        if device["model"] == "sky130_fd_pr__cap_mim_m3_1":
            size = device["parameters"]
            area = number(size["w"]) * number(size["l"]) * number(size.get("m", "1"))
            phase = device["nodes"][1]
            totals[phase] = totals.get(phase, 0.0) + area * MIM_FF_PER_UM2 * 1e-15
    return totals


def compare(pump_path, reference_path):
    """List every difference other than the bodies, the auxiliary stage and the selectors."""
    differences = []
    pump_ports, pump = elements(pump_path)
    reference_ports, reference = elements(reference_path)
    if [port for port in pump_ports if port not in AUXILIARY_NODES | ISLAND_NODES] != reference_ports:
        differences.append(f"ports differ: {pump_ports} against {reference_ports}")

    # Wire-load and bottom-plate estimates are left out, since the drawn pump has none
    # and its extraction gives them.
    main = {name: device for name, device in pump.items() if not is_pump_only(device) and name[0] == "x"}
    reference_devices = {name: device for name, device in reference.items() if name[0] == "x"}
    for name in sorted(set(main) | set(reference_devices)):
        if name not in main or name not in reference_devices:
            differences.append(f"{name} is in one netlist only")
            continue
        ours, theirs = main[name], reference_devices[name]
        if ours["model"] != theirs["model"] or ours["value"] != theirs["value"]:
            differences.append(f"{name}: model or value differs")
        nodes_ours = ours["nodes"][:3] if is_mos(ours) else ours["nodes"]
        nodes_theirs = theirs["nodes"][:3] if is_mos(theirs) else theirs["nodes"]
        if nodes_ours != nodes_theirs:
            differences.append(f"{name}: nodes {nodes_ours} against {nodes_theirs}")
        for key in SIZE_KEYS:
            if ours["parameters"].get(key) != theirs["parameters"].get(key):
                differences.append(f"{name}: {key} {ours['parameters'].get(key)} against "
                                   f"{theirs['parameters'].get(key)}")

    # bottom-plate estimates follow each netlist's own MIM
    for label, devices in (("pump", pump), ("reference", reference)):
        totals = mim_per_phase(devices)
        for name, device in devices.items():
            if name.startswith("cbph"):
                expected = 0.0075 * totals.get(device["nodes"][0], 0.0)
                if abs(number(device["value"]) - expected) > 0.05 * expected:
                    differences.append(f"{label} {name}: bottom plate {device['value']} is not 0.75% of the MIM")
    return differences


def expected_bodies():
    """Body of each main switch in the pump and in the reference."""
    lower = {"1": "VIN", "2": "V1", "3": "V2"}
    upper = {"1": "V1", "2": "V2", "3": "VOUT"}
    pump, reference = {}, {}
    for stage in "123":
        for side in "ab":
            pump[f"xmn{side}{stage}"] = f"PW{stage}"
            pump[f"xmp{side}{stage}"] = lower[stage]
            reference[f"xmn{side}{stage}"] = lower[stage]
            reference[f"xmp{side}{stage}"] = upper[stage]
    return pump, reference


def test_reference_matches_pump():
    print(f"comparing {PUMP.name} with {REFERENCE.name}")
    differences = compare(PUMP, REFERENCE)
    for line in differences:
        print("  difference:", line)
    assert differences == []

    print("checking the body connections")
    _, pump = elements(PUMP)
    _, reference = elements(REFERENCE)
    pump_bodies, reference_bodies = expected_bodies()
    for name, body in pump_bodies.items():
        assert pump[name]["nodes"][3] == body, name
    for name, body in reference_bodies.items():
        assert reference[name]["nodes"][3] == body, name

    print("checking the auxiliary stage")
    auxiliary = [name for name, device in pump.items() if is_auxiliary(device)]
    assert {"xcax", "xcbx", "xmnax", "xmnbx", "xmpax", "xmpbx"} <= set(auxiliary)
    assert not any(is_auxiliary(device) for device in reference.values())
    print(f"  {len(auxiliary)} auxiliary elements in the pump only")

    print("checking the island selectors")
    for island, (lower_node, upper_node) in (("PW1", ("VIN", "V1")), ("PW2", ("V1", "V2")),
                                             ("PW3", ("V2", "VAUX")), ("PWX", ("V2", "VAUX"))):
        pairs = sorted((device["nodes"][0], device["nodes"][1]) for device in pump.values()
                       if is_mos(device) and device["nodes"][2] == island)
        assert pairs == sorted([(lower_node, upper_node), (upper_node, lower_node)]), island
        assert all(device["nodes"][3] == island for device in pump.values()
                   if is_mos(device) and device["nodes"][2] == island), island

    print("checking the island peak followers, two PMOS in series from a top plate to its island")
    for island, (top, bottom) in (("PW1", ("A1", "B1")), ("PW2", ("A2", "B2")),
                                  ("PW3", ("A3", "B3")), ("PWX", ("AX", "BX"))):
        pairs = []
        for upper in pump.values():
            if is_mos(upper) and upper["nodes"][0] == island and upper["nodes"][3] == island:
                lower = [device for device in pump.values() if is_mos(device)
                         and device["nodes"][0] == upper["nodes"][2] and device["nodes"][1] == upper["nodes"][1]
                         and device["nodes"][3] == island]
                assert len(lower) == 1, upper["name"]
                pairs.append((upper["nodes"][1], lower[0]["nodes"][2]))
        assert sorted(pairs) == sorted([(top, bottom), (bottom, top)]), island
    assert not any(is_selector(device) for device in reference.values())
    selectors = [name for name, device in pump.items() if is_selector(device)]
    print(f"  {len(reference)} shared elements match, {len(selectors)} island elements in the pump only")


def test_changed_width_is_caught(tmp_path):
    text = REFERENCE.read_text()
    changed, count = re.subn(r"^(xmnb2 .*? w=)160 ", r"\g<1>170 ", text, count=1, flags=re.MULTILINE)
    assert count == 1, "the stage 2 NMOS line was not found"
    copy = tmp_path / "iwake_pump_ref.spice"
    copy.write_text(changed)
    print(f"comparing {PUMP.name} with a copy whose xmnb2 is 170 um wide")
    differences = compare(PUMP, copy)
    for line in differences:
        print("  difference:", line)
    assert any(line.startswith("xmnb2: w") for line in differences)


def test_garbled_netlist_fails(tmp_path):
    copy = tmp_path / "iwake_pump_ref.spice"
    copy.write_text("* IWAKE reference pump\nxmna1 A1 B1 VIN VIN sky130_fd_pr__nfet_01v8_lvt w=160\n")
    print("reading a netlist with no .subckt line")
    with pytest.raises(ValueError):
        compare(PUMP, copy)
