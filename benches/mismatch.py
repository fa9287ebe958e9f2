# ------------------------------------------------------------------------------
# mismatch.py   seeded threshold offsets for one subcircuit
# ------------------------------------------------------------------------------

import math
import re

import numpy as np

SIGMA_ONE_FIN = 15e-3

NFIN = re.compile(r"\bnfin\s*=\s*([0-9.eE+-]+)", re.IGNORECASE)
DELVTRAND = re.compile(r"\bdelvtrand\s*=", re.IGNORECASE)


class MismatchError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Netlist structure
# ------------------------------------------------------------------------------

def logical_lines(lines):
    """Group physical lines into statements, with '+' continuations attached."""
    groups = []
    for index, line in enumerate(lines):
        if line.lstrip().startswith("+") and groups:
            groups[-1].append(index)
        else:
            groups.append([index])
    return groups


def subcircuit_span(lines, subckt):
    start = None
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if start is None:
            if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == subckt.lower():
                start = index
        elif keyword == ".ends":
            return start, index
        elif keyword == ".subckt":
            raise MismatchError(f"subcircuit {subckt} holds a nested .subckt")
    if start is None:
        raise MismatchError(f"subcircuit {subckt} not found")
    raise MismatchError(f"subcircuit {subckt} has no .ends")


def split_comment(line):
    position = line.find("$")
    if position < 0:
        return line.rstrip(), ""
    return line[:position].rstrip(), "  " + line[position:]


def devices(lines, subckt):
    """(name, nfin, index of the line that ends the statement) in file order."""
    start, end = subcircuit_span(lines, subckt)
    found = []
    for group in logical_lines(lines[start + 1:end]):
        first = lines[start + 1 + group[0]]
        fields = first.split()
        if not fields or fields[0][0] not in "Nn":
            continue
        text = " ".join(split_comment(lines[start + 1 + index])[0] for index in group)
        match = NFIN.search(text)
        if match is None:
            raise MismatchError(f"device {fields[0]} in {subckt} has no nfin")
        nfin = float(match.group(1))
        if nfin <= 0 or nfin != int(nfin):
            raise MismatchError(f"device {fields[0]} in {subckt} has nfin = {match.group(1)}")
        if DELVTRAND.search(text):
            raise MismatchError(f"device {fields[0]} in {subckt} already has delvtrand")
        found.append((fields[0], int(nfin), start + 1 + group[-1]))
    return found


# ------------------------------------------------------------------------------
# Draws
# ------------------------------------------------------------------------------

def draws(netlist_text, subckt, seed, sigma_one_fin=SIGMA_ONE_FIN):
    """Threshold offset of each device, by name, in file order."""
    if sigma_one_fin < 0:
        raise MismatchError("sigma_one_fin must not be negative")
    lines = netlist_text.splitlines()
    rng = np.random.default_rng(seed)
    values = {}
    for name, nfin, _ in devices(lines, subckt):
        values[name] = sigma_one_fin / math.sqrt(nfin) * rng.standard_normal()
    return values


def apply(netlist_text, subckt, seed, sigma_one_fin=SIGMA_ONE_FIN):
    lines = netlist_text.splitlines()
    values = draws(netlist_text, subckt, seed, sigma_one_fin)
    for name, _, last in devices(lines, subckt):
        body, comment = split_comment(lines[last])
        lines[last] = f"{body} delvtrand={values[name]:.6e}{comment}"
    trailer = "\n" if netlist_text.endswith("\n") else ""
    return "\n".join(lines) + trailer
