#!/usr/bin/env python3
"""Saturation margin of every analog MOS device, from the show dumps of benches/headroom.sp."""

import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import netlist  # noqa: E402

LEVELS = ["low", "high"]
PARAMETERS = ["vds", "vdsat", "vgs", "id"]
OFF_CURRENT = 1e-9
NETLIST = "cells.spice"
REPORT = "headroom.txt"

MARKER = re.compile(r"^headroom level (\w+)\s*$")
DEVICE = re.compile(r"^(\S+):\s*$")
MODEL = re.compile(r"^\s+model\s*=\s*(\S+)\s*$")
VALUE = re.compile(r"^\s+(\w+)\s+(\S+)\s*$")


class Garbled(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise Garbled(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        raise Garbled(f"{where}: '{text}' is not a finite number")
    return value


def read_levels(lines):
    """Devices of each level, as {level: [device, ...]} in the order of the log."""
    levels = {}
    devices = None
    device = None
    for number_of_line, line in enumerate(lines, 1):
        where = f"run.log line {number_of_line}"
        marker = MARKER.match(line)
        if marker:
            level = marker.group(1)
            if level not in LEVELS or level in levels:
                raise Garbled(f"{where}: unexpected level '{level}'")
            devices = levels[level] = []
            device = None
            continue

        # ngspice's banner and the first analysis come before the first dump
        if devices is None:
            continue

        header = DEVICE.match(line)
        if header:
            name = header.group(1)
            if any(listed["name"] == name for listed in devices):
                raise Garbled(f"{where}: {name} is listed twice at the {level} level")
            device = {"name": name}
            devices.append(device)
            continue

        # A dump line that finds no open block means that its header was missed.
        if line[:1].isspace() and line.strip():
            if device is None:
                raise Garbled(f"{where}: '{line.strip()}' stands outside a device block")
            model = MODEL.match(line)
            value = VALUE.match(line)
            if model:
                key, text = "model", model.group(1)
            elif value and value.group(1) in PARAMETERS:
                key, text = value.group(1), value.group(2)
            else:
                raise Garbled(f"{where}: '{line.strip()}' is not a model or parameter line of {device['name']}")
            if key in device:
                raise Garbled(f"{where}: {device['name']} gives {key} twice")
            device[key] = text if key == "model" else number(text, where)
            continue

        if line.rstrip().endswith(":"):
            raise Garbled(f"{where}: '{line.strip()}' is not a device header")

        # any other line closes the device block
        device = None

    for level in LEVELS:
        if level not in levels:
            raise Garbled(f"run.log has no dump for the {level} input level")
        for device in levels[level]:
            missing = [name for name in ["model"] + PARAMETERS if name not in device]
            if missing:
                raise Garbled(f"{device['name']} at the {level} level lacks {', '.join(missing)}")

    # both levels list the same devices
    names = {level: {device["name"] for device in levels[level]} for level in LEVELS}
    for level, other in [LEVELS, LEVELS[::-1]]:
        lacking = sorted(names[other] - names[level])
        if lacking:
            raise Garbled(f"the {level} level lacks {', '.join(lacking)}, which the {other} level lists")
    return levels


def device_path(name, known):
    """The netlist path of a dumped device: m.xdut.x3.msky130_fd_pr__nfet_01v8 is the kit model's own M
    element inside the instance xdut.x3, and m.xdut.m3 is an M element of the cell."""
    parts = name.lower().split(".")
    if parts[:2] != ["m", "xdut"] or len(parts) < 3:
        raise Garbled(f"'{name}' is not the name of a MOS device under xdut")
    for path in (".".join(parts[1:]), ".".join(parts[1:-1])):
        if path in known:
            return path
    raise Garbled(f"{name} is not a device of {NETLIST}")


def judge(device, logic):
    """Status and margin in mV of one device."""
    name = device["name"].lower()
    if device["path"] in logic:
        return "logic", None
    if abs(device["id"]) < OFF_CURRENT:
        return "off", None

    vds, vdsat = device["vds"], device["vdsat"]
    is_pmos = "pfet" in name or "pfet" in device["model"].lower() or "pshort" in device["model"].lower()

    # ngspice reports a PMOS with VGS, VDS and Id already multiplied by the
    # polarity. A model that does not shows an on PMOS with negative VGS.
    if is_pmos and device["vgs"] < 0:
        vds = -vds

    # The extraction names either end of a channel its drain, so a device whose named drain sits on the
    # low side reads a negative VDS; the channel is the same, and its size is what counts.
    return "judged", 1000 * (abs(vds) - abs(vdsat))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("headroom: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    log = os.path.join(folder, "run.log")
    try:
        with open(log, errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        print(f"headroom: cannot read {log}: {error}", file=sys.stderr)
        return 1

    try:
        levels = read_levels(lines)
    except Garbled as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1

    # the code logic, told apart by the nets that its devices touch
    cells = os.path.join(folder, NETLIST)
    try:
        with open(cells, errors="replace") as handle:
            devices = netlist.flatten(netlist.subcircuits(handle.read()))
        logic = netlist.logic_devices(devices)
        known = {path for path, _, _ in devices}
        for level in LEVELS:
            for device in levels[level]:
                device["path"] = device_path(device["name"], known)
    except OSError as error:
        print(f"headroom: cannot read {cells}: {error}", file=sys.stderr)
        return 1
    except (Garbled, netlist.Garbled) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1

    report = []
    worst = {}
    failed = False
    for level in LEVELS:
        devices = levels[level]
        if not devices:
            print(f"headroom: no MOS device at the {level} level", file=sys.stderr)
            failed = True
            continue

        counts = {"judged": 0, "off": 0, "logic": 0}
        worst_device = None
        for device in devices:
            status, margin = judge(device, logic)
            counts[status] += 1
            if margin is not None and (worst_device is None or margin < worst[level]):
                worst[level] = margin
                worst_device = device["name"]
            shown = f"{margin:10.1f}" if margin is not None else f"{'-':>10}"
            report.append(
                f"{level:5} {status:6} {shown} mV  vgs {device['vgs']:9.4f}  vds {device['vds']:9.4f}"
                f"  vdsat {device['vdsat']:9.4f}  id {device['id']:11.4e}  {device['name']}"
            )
        report.append(
            f"{level:5} {counts['judged']} judged, {counts['off']} off (|Id| below 1 nA), "
            f"{counts['logic']} code-driver logic, worst {worst_device}"
        )
        if worst_device is None:
            print(f"headroom: no device to judge at the {level} level", file=sys.stderr)
            failed = True

    with open(os.path.join(folder, REPORT), "w") as handle:
        handle.write("\n".join(report) + "\n")
    if failed:
        return 1

    for level in LEVELS:
        print(f"worst_mv = {worst[level]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
