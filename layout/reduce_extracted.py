import re
import sys

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
SUMMED = ("w", "ad", "as", "pd", "ps")
MOS = re.compile(r"^sg13_(hv|lv)_(nmos|pmos)$")
FLOAT_TIE = 1e12


class NetlistError(Exception):
    pass


def number(text):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.lower())
    if not m:
        raise NetlistError(f"not a number: {text!r}")
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


# Magic extracts every finger as its own device. Fingers of one model and length between the same nets become
# one instance with w, ng and the junction areas summed, as the kit's model takes the areas of all fingers
# together. A MOS with all four terminals on one net is a shorted dummy and is left out.
def merge(lines):
    out, groups, order = [], {}, []
    subckt = False
    for n, line in enumerate(lines, 1):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            subckt = True
        if not (words and words[0][:1] in "Xx" and len(words) > 5 and MOS.match(words[5])):
            if words and words[0].lower() == ".ends":
                out.extend(group_line(groups[k]) for k in order)
                groups, order = {}, []
            out.append(line.rstrip("\n"))
            continue
        if line.rstrip().endswith("\\") or (n < len(lines) and lines[n].startswith("+")):
            raise NetlistError(f"line {n}: a continued device line is not read")
        name, d, g, s, b, model = words[:6]
        params = {}
        for p in words[6:]:
            if "=" not in p:
                raise NetlistError(f"line {n}: {p!r} is not key=value")
            k, v = p.split("=", 1)
            params[k.lower()] = v
        for k in ("w", "l"):
            if k not in params:
                raise NetlistError(f"line {n}: {name} has no {k}")
        if d == g == s == b:
            continue
        if d > s:  # one orientation for the group: the drain is the net that sorts first
            d, s = s, d
            params["ad"], params["as"] = params.get("as", "0"), params.get("ad", "0")
            params["pd"], params["ps"] = params.get("ps", "0"), params.get("pd", "0")
        key = (model, d, g, s, b, number(params["l"]), params.get("pre_layout", ""))
        if key not in groups:
            groups[key] = {"name": name, "nets": (d, g, s, b), "model": model, "l": params["l"],
                           "rest": {k: v for k, v in params.items() if k not in SUMMED + ("l", "ng", "m")},
                           "sum": {k: 0.0 for k in SUMMED}, "ng": 0}
            order.append(key)
        grp = groups[key]
        if number(params.get("m", "1")) != 1:
            raise NetlistError(f"line {n}: {name} has m other than 1")
        for k in SUMMED:
            grp["sum"][k] += number(params.get(k, "0"))
        grp["ng"] += int(number(params.get("ng", "1")))
    if not subckt:
        raise NetlistError("no .subckt in the netlist")
    if order:
        raise NetlistError("a device after the last .ends")
    return out


def group_line(grp):
    d, g, s, b = grp["nets"]
    sums = " ".join(f"{k}={grp['sum'][k]:.6g}" for k in SUMMED)
    rest = " ".join(f"{k}={v}" for k, v in grp["rest"].items())
    return f"{grp['name']} {d} {g} {s} {b} {grp['model']} l={grp['l']} {sums} ng={grp['ng']} {rest}".rstrip()


def capacitor(words, n):
    if len(words) != 4:
        raise NetlistError(f"line {n}: a capacitor needs two nets and a value")
    return words[1], words[2], number(words[3])


def is_float_tie(words):
    return words[0][:1] in "Rr" and len(words) == 4 and words[2] == "0" and number(words[3]) >= FLOAT_TIE


def reduce_caps(lines, ground, couple_min):
    """Couplings under COUPLE_MIN go to GROUND at both ends, and each net's capacitances to GROUND become one.

    A net left with only its capacitor and Magic's 1e15 Ohm tie (a piece of a resistor body, which the resistor's
    model loads already) is left out with both.
    """
    header = [w for w in lines[0].split()[2:]] if lines and lines[0].lower().startswith(".subckt") else []
    if ground not in header:
        raise NetlistError(f"the ground net {ground!r} is not a port of the subcircuit")
    to_ground, order, kept, rest, ties = {}, [], [], [], {}
    for n, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0][:1] not in "Cc":
            if words and is_float_tie(words):
                ties[words[1]] = line
            else:
                rest.append(line)
            continue
        a, b, value = capacitor(words, n)
        if a == b:
            continue
        if ground in (a, b) or value < couple_min:
            for net in (a, b):
                if net != ground:
                    if net not in to_ground:
                        to_ground[net] = 0.0
                        order.append(net)
                    to_ground[net] += value
        else:
            kept.append((a, b, line))
    used = set(header)
    for line in rest[1:]:
        words = line.split()
        if words and words[0][:1] in "XxRrMm":
            used.update(w for w in words[1:] if "=" not in w)
    for a, b, _ in kept:
        used.update((a, b))
    out = rest[:-1] if rest and rest[-1].lower().startswith(".ends") else rest
    ends = rest[len(out):]
    out += [line for _, _, line in kept]
    lumped = [net for net in order if net in used]
    out += [f"Cg{i} {net} {ground} {to_ground[net]:.6g}" for i, net in enumerate(lumped)]
    out += [line for net, line in ties.items() if net in used]
    return out + ends


RESISTOR = ("rppd", "rhigh", "rsil")


def resistor_contacts(lib_path):
    """rzspec and tc1rc of each kit resistor, read from the kit's resistors_mod.lib."""
    found, name = {}, None
    with open(lib_path) as f:
        for line in f:
            words = line.split()
            if words[:1] == [".subckt"] and len(words) > 1:
                name = words[1]
            elif words[:1] == [".ends"]:
                name = None
            elif name in RESISTOR:
                m = re.match(r"^\+\s*(rzspec|tc1rc)\s*=\s*(\S+)", line)
                if m:
                    found.setdefault(name, {})[m.group(1)] = number(m.group(2))
    return found


def resistor(words):
    """(a, b, bulk, model, l, w) of a plain kit resistor line, else None."""
    if len(words) != 7 or words[0][:1] not in "Xx" or words[4] not in RESISTOR:
        return None
    params = dict(p.split("=", 1) for p in words[5:] if "=" in p)
    if set(params) != {"l", "w"}:
        return None
    return words[1], words[2], words[3], words[4], number(params["l"]), number(params["w"])


def merge_series(lines, contacts):
    """Resistor chains joined by nets that touch nothing else become one kit resistor and a plain one.

    The plain resistor holds the joints' contacts (2 rzspec / w each, with the kit's tc1rc). A joining net's
    capacitances go to the chain's two ends, split by where the net sits along it.
    """
    ports = set(lines[0].split()[2:])
    res, terminals = {}, {}
    for i, line in enumerate(lines):
        words = line.split()
        if not words or words[0][:1] in "Cc*." or is_float_tie(words):
            continue
        r = resistor(words)
        if r:
            res[i] = r
            for net in r[:2]:
                terminals.setdefault(net, []).append(i)
        else:
            for net in words[1:]:
                if "=" not in net:
                    terminals.setdefault(net, []).append(None)
    joins = {}
    for net, users in terminals.items():
        if net in ports or len(users) != 2 or None in users or users[0] == users[1]:
            continue
        r0, r1 = res[users[0]], res[users[1]]
        if r0[2:4] == r1[2:4] and r0[5] == r1[5]:
            joins[net] = users
    if not joins:
        return lines
    done, replace, where = set(), {}, {}
    for i in sorted(res):
        if i in done:
            continue
        a, b = res[i][:2]
        if a in joins and b in joins:
            continue
        start = b if a in joins else a
        if start in joins:
            continue
        chain, net, at = [], start, i
        while True:
            far = res[at][1] if res[at][0] == net else res[at][0]
            chain.append((at, far))
            done.add(at)
            if far not in joins:
                end = far
                break
            net, at = far, [u for u in joins[far] if u != at][0]
        if len(chain) == 1:
            continue
        bulk, model, w = res[i][2], res[i][3], res[i][5]
        if model not in contacts or "rzspec" not in contacts[model]:
            raise NetlistError(f"no contact resistance of {model} in the kit's resistor library")
        total = sum(res[k][4] for k, _ in chain)
        run = 0.0
        for k, far in chain[:-1]:
            run += res[k][4]
            where[far] = (start, end, run / total)
        name = lines[chain[0][0]].split()[0]
        mid = f"{name}_joints"
        rj = (len(chain) - 1) * 2 * contacts[model]["rzspec"] / w
        tc = contacts[model].get("tc1rc", 0.0)
        replace[chain[0][0]] = [f"{name} {start} {mid} {bulk} {model} l={total:.6g} w={w:.6g}",
                                f"R{name[1:]}_joints {mid} {end} {rj:.6g} tc1={tc:.6g}"]
        for k, _ in chain[1:]:
            replace[k] = []
    out = []
    for i, line in enumerate(lines):
        words = line.split()
        if i in replace:
            out.extend(replace[i])
        elif words and words[0][:1] in "Cc" and (words[1] in where or words[2] in where):
            a, b, value = capacitor(words, i + 1)
            ends_a = [(a, 1.0)] if a not in where else [(where[a][0], 1 - where[a][2]), (where[a][1], where[a][2])]
            ends_b = [(b, 1.0)] if b not in where else [(where[b][0], 1 - where[b][2]), (where[b][1], where[b][2])]
            for j, (na, fa) in enumerate(ends_a):
                for k, (nb, fb) in enumerate(ends_b):
                    if na != nb and fa * fb > 0:
                        out.append(f"{words[0]}_{j}{k} {na} {nb} {value * fa * fb:.6g}")
        else:
            out.append(line)
    return out


def main(argv):
    usage = ("usage: reduce_extracted.py --ground NET [--couple-min FARADS] [--resistor-lib KIT_LIB] "
             "EXTRACTED.spice > REDUCED.spice")
    args, ground, couple_min, lib = list(argv), None, 1e-15, None
    try:
        while args and args[0].startswith("--"):
            opt = args.pop(0)
            if not args:
                raise NetlistError(f"{opt} needs a value")
            if opt == "--ground":
                ground = args.pop(0)
            elif opt == "--couple-min":
                couple_min = number(args.pop(0))
            elif opt == "--resistor-lib":
                lib = args.pop(0)
            else:
                raise NetlistError(f"unknown option {opt}")
    except NetlistError as e:
        print(f"reduce_extracted: {e}\n{usage}", file=sys.stderr)
        return 2
    if ground is None or len(args) != 1:
        print(usage, file=sys.stderr)
        return 2
    try:
        with open(args[0]) as f:
            lines = f.readlines()
        merged = merge(lines)
        first = next(i for i, line in enumerate(merged) if line.lower().startswith(".subckt"))
        last = next((i for i, line in enumerate(merged) if i > first and line.lower().startswith(".ends")), None)
        if last is None:
            raise NetlistError("no .ends after the .subckt")
        contacts = resistor_contacts(lib) if lib else {}
        series = merge_series(merged[first:last + 1], contacts)
        out = merged[:first] + reduce_caps(series, ground, couple_min) + merged[last + 1:]
    except (OSError, NetlistError) as e:
        print(f"reduce_extracted: {args[0]}: {e}", file=sys.stderr)
        return 1
    print(f"* generated by layout/reduce_extracted.py from {args[0]}: parallel fingers merged, shorted dummies "
          f"left out, resistor chains joined, couplings under {couple_min:g} F to {ground}, loose resistor-body "
          f"pieces left out")
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
