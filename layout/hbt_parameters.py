# Magic's extraction of a cell, with the schematic's HBT simulation parameters put back

import sys

GEOMETRY = {"nx", "ny", "le", "we", "el", "m"}
MODEL = "npn13g2"


def words_of(line):
    return line.split(";")[0].split()


def schematic_parameters(path):
    found = set()
    for line in open(path):
        words = words_of(line)
        if words and words[0][0] in "Xx" and MODEL in (word.lower() for word in words):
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
    count = 0
    for n, line in enumerate(lines):
        words = words_of(line)
        if words and words[0][0] in "Xx" and MODEL in (word.lower() for word in words):
            kept = [word for word in words if word.split("=")[0].lower() not in keys]
            lines[n] = " ".join(kept + parameters)
            count += 1
    lines[0] += f", with {' '.join(parameters) or 'no parameters'} from the schematic on {count} HBTs"
    with open(target, "w") as file:
        file.write("\n".join(lines) + "\n")
    print(f"{target}: {count} HBTs given {' '.join(parameters) or 'nothing'}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: hbt_parameters.py SCHEMATIC EXTRACTED TARGET")
    main(*sys.argv[1:])
