# Magic's extraction of a cell made ready to simulate: the schematic's HBT simulation
# parameters put back, and devices with every terminal on one net left out

import sys

GEOMETRY = {"nx", "ny", "le", "we", "el", "m"}
MODEL = "npn13g2"


def words_of(line):
    return line.split(";")[0].split()


def is_instance(words):
    return bool(words) and words[0][0] in "Xx"


def terminals(words):
    """Nets of a subcircuit instance: the words between its name and its model."""
    model = max(at for at, word in enumerate(words) if "=" not in word)
    if model < 2:
        raise ValueError(f"instance '{' '.join(words)}' has no terminals")
    return words[1:model]


def schematic_parameters(path):
    found = set()
    for line in open(path):
        words = words_of(line)
        if is_instance(words) and MODEL in (word.lower() for word in words):
            at = [word.lower() for word in words].index(MODEL)
            found.add(tuple(sorted(word for word in words[at + 1:] if word.split("=")[0].lower() not in GEOMETRY)))
    if len(found) > 1:
        sys.exit(f"{path}: the {MODEL} instances differ in their simulation parameters: {sorted(found)}")
    return list(found.pop()) if found else []


def main(schematic, extracted, target):
    parameters = schematic_parameters(schematic)
    keys = {parameter.split("=")[0].lower() for parameter in parameters}
    lines = open(extracted).read().splitlines()
    if not lines or "extracted by Magic" not in lines[0]:
        sys.exit(f"{extracted} is not signoff's extraction")

    kept, count, inert = [], 0, {}
    for line in lines:
        words = words_of(line)
        if not is_instance(words):
            kept.append(line)
            continue
        model = [word for word in words if "=" not in word][-1]

        # A dummy with every terminal on one net carries no current, yet costs an evaluation
        # at every time step. LVS drops it too, and runs on the layout, not on this netlist.
        if len(set(terminals(words))) == 1:
            inert[model] = inert.get(model, 0) + 1
            continue

        if model.lower() == MODEL:
            line = " ".join([word for word in words if word.split("=")[0].lower() not in keys] + parameters)
            count += 1
        kept.append(line)

    dropped = ", ".join(f"{number} {model}" for model, number in sorted(inert.items())) or "none"
    kept[0] += (f", with {' '.join(parameters) or 'no parameters'} from the schematic on {count} HBTs"
                f" and the devices with every terminal on one net left out ({dropped})")
    with open(target, "w") as file:
        file.write("\n".join(kept) + "\n")
    print(f"{target}: {count} HBTs given {' '.join(parameters) or 'nothing'}, inert devices left out: {dropped}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: netlist_fixup.py SCHEMATIC EXTRACTED TARGET")
    main(*sys.argv[1:])
