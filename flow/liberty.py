import itertools
import re


class LibertyError(Exception):
    pass


def read_tree(path):
    """Groups of a Liberty file as nested dicts, with the line numbers that open and close each. The
    kit's Liberty opens each group at the end of a line and closes it on a line of its own."""
    lines = path.read_text().splitlines(keepends=True)
    root = {"kind": "", "name": "", "first": -1, "own": [], "children": []}
    stack = [root]
    for index, line in enumerate(lines):
        stripped = line.strip()
        if stripped.endswith("{"):
            match = re.match(r"(\w+)\s*\((.*)\)\s*\{$", stripped)
            if not match:
                raise LibertyError(f"{path}:{index + 1}: unreadable group header {stripped!r}")
            group = {"kind": match[1], "name": match[2].strip().strip('"'), "first": index, "own": [],
                     "children": []}
            stack[-1]["children"].append(group)
            stack.append(group)
        elif stripped.startswith("}"):
            if len(stack) == 1:
                raise LibertyError(f"{path}:{index + 1}: a brace closes no group")
            stack.pop()["last"] = index
        elif stripped:
            stack[-1]["own"].append(stripped)
    if len(stack) != 1:
        raise LibertyError(f"{path} has unbalanced braces")
    return root, lines


def children(group, kind, name=None):
    return [child for child in group["children"]
            if child["kind"] == kind and (name is None or child["name"] == name)]


def only(group, kind, name):
    found = children(group, kind, name)
    if len(found) != 1:
        raise LibertyError(f"{group['kind']} {group['name']} has {len(found)} {kind} groups named {name}")
    return found[0]


def attribute(group, key):
    text = " ".join(group["own"])
    match = re.search(rf"(?:^|[\s;]){key}\s*:\s*(\"[^\"]*\"|[^;]+);", text)
    return match[1].strip().strip('"') if match else None


def numbers(group, key):
    text = " ".join(line.rstrip("\\") for line in group["own"])
    match = re.search(rf"\b{key}\s*\(([^()]*)\)", text)
    if not match:
        raise LibertyError(f"{group['kind']} {group['name']} has no {key}")
    try:
        return [float(word) for word in re.findall(r"[^\s,\"\\]+", match[1])]
    except ValueError:
        raise LibertyError(f"{group['kind']} {group['name']}: {key} is not a list of numbers") from None


# boolean expressions of when attributes: ! and ' negate, & * and juxtaposition are and, | + or, ^ xor

def parse_function(text):
    """Returns the expression's variables and a function of a dict of their values."""
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[01]|[!'&*|+^()]|\S", text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def either(parse_side, operators, combine):
        left = parse_side()
        while peek() in operators:
            take()
            right = parse_side()
            left = combine(left, right)
        return left

    def disjunction():
        return either(exclusive, ("|", "+"), lambda a, b: lambda v: a(v) or b(v))

    def exclusive():
        return either(conjunction, ("^",), lambda a, b: lambda v: a(v) != b(v))

    def conjunction():
        left = unary()
        while peek() is not None and peek() not in ("|", "+", "^", ")"):
            if peek() in ("&", "*"):
                take()
            right = unary()
            left = (lambda a, b: lambda v: a(v) and b(v))(left, right)
        return left

    def unary():
        if peek() == "!":
            take()
            inner = unary()
            return lambda v: not inner(v)
        value = atom()
        while peek() == "'":
            take()
            value = (lambda inner: lambda v: not inner(v))(value)
        return value

    def atom():
        token = take() if peek() is not None else None
        if token == "(":
            inner = disjunction()
            if peek() != ")":
                raise LibertyError(f"unbalanced parentheses in {text!r}")
            take()
            return inner
        if token in ("0", "1"):
            return lambda v, constant=token == "1": constant
        if token and re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", token):
            return lambda v, name=token: v[name]
        raise LibertyError(f"unreadable expression {text!r}")

    function = disjunction()
    if position != len(tokens):
        raise LibertyError(f"unreadable expression {text!r}")
    variables = sorted({token for token in tokens if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", token)})
    return variables, function


def probability(text, high):
    """Chance that the expression holds with each variable high independently at high[name], as
    OpenSTA takes a when's duty."""
    variables, function = parse_function(text)
    total = 0.0
    for values in itertools.product((False, True), repeat=len(variables)):
        state = dict(zip(variables, values))
        if function(state):
            weight = 1.0
            for name, value in state.items():
                weight *= high[name] if value else 1.0 - high[name]
            total += weight
    return total


def uncovered(conditions):
    """The states that none of the conditions covers, as a sum of products in Liberty's syntax, or
    None where they cover every state."""
    parsed = [parse_function(condition) for condition in conditions]
    variables = sorted({name for names, _ in parsed for name in names})
    rest = set()
    for values in itertools.product((0, 1), repeat=len(variables)):
        state = dict(zip(variables, map(bool, values)))
        if not any(function(state) for _, function in parsed):
            rest.add(values)
    if not rest:
        return None

    # prime implicants: merge terms that differ in one variable until none merges
    terms = set(rest)
    primes = set()
    while terms:
        merged = set()
        used = set()
        for first, second in itertools.combinations(sorted(terms, key=str), 2):
            differ = [index for index, (a, b) in enumerate(zip(first, second)) if a != b]
            if len(differ) == 1 and None not in (first[differ[0]], second[differ[0]]):
                merged.add(first[:differ[0]] + (None,) + first[differ[0] + 1:])
                used.update((first, second))
        primes |= terms - used
        terms = merged

    def product(term):
        literals = [name if value else f"!{name}" for name, value in zip(variables, term) if value is not None]
        return "1" if not literals else " * ".join(literals)

    products = sorted(product(term) for term in primes)
    if len(products) == 1:
        return products[0]
    return " + ".join(f"({item})" if "*" in item else item for item in products)


def doubled_tables_once(source, target):
    """Writes the Liberty with each input pin's internal power counted once in every state.

    OpenSTA sums every internal_power table of an input pin, each weighted by the duty of its when
    condition, and gives a table without one the weight 1. In Liberty such a table is the default
    for the states that no conditional table names, so where a pin has both kinds the default is
    counted a second time in the states the others cover. It is dropped where they cover every
    state, and otherwise given a when that holds in the states they leave. Output pins are left
    alone, because OpenSTA weighs their tables by the duties of their related pins.

    Returns (cell, pin, states that the default is kept for, or None where it is dropped)."""
    root, lines = read_tree(source)
    gone = set()
    added = {}
    found = []
    for library in children(root, "library"):
        for cell in children(library, "cell"):
            for pin in children(cell, "pin"):
                if attribute(pin, "direction") != "input":
                    continue
                tables = children(pin, "internal_power")
                conditions = [attribute(table, "when") for table in tables if attribute(table, "when")]
                defaults = [table for table in tables if not attribute(table, "when")]
                if not conditions or not defaults:
                    continue
                rest = uncovered(conditions)
                for table in defaults:
                    if rest is None:
                        gone.update(range(table["first"], table["last"] + 1))
                    else:
                        indent = re.match(r"\s*", lines[table["first"]])[0] + "  "
                        added[table["first"]] = f'{indent}when : "{rest}";\n'
                found.append((cell["name"], pin["name"], rest))
    if not found:
        raise LibertyError(f"{source} has no input pin with both conditional and default internal power")

    with open(target, "w") as out:
        for index, line in enumerate(lines):
            if index not in gone:
                out.write(line)
                out.write(added.get(index, ""))
    return found


def interpolate(axis, point):
    if len(axis) == 1:
        return 0, 0, 0.0
    upper = next((index for index, value in enumerate(axis) if value >= point), len(axis) - 1)
    upper = max(upper, 1)
    lower = upper - 1
    return lower, upper, (point - axis[lower]) / (axis[upper] - axis[lower])


def table_value(table, templates, slew, load):
    """A power table's value at an input slew (ns) and an output load (pF), linear between and past
    its points as OpenSTA reads it."""
    template = templates.get(table["name"])
    if table["name"] == "scalar":
        axes = []
    elif template is None:
        raise LibertyError(f"no template {table['name']}")
    else:
        axes = [attribute(template, f"variable_{index}") for index in (1, 2) if attribute(template, f"variable_{index}")]
    points = {"input_transition_time": slew, "total_output_net_capacitance": load}
    values = numbers(table, "values")
    if not axes:
        return values[0]
    indices = []
    for number in range(1, len(axes) + 1):
        own = re.search(rf"\bindex_{number}\s*\(", " ".join(table["own"]))
        indices.append(numbers(table if own else template, f"index_{number}"))
    if len(values) != len(indices[0]) * (len(indices[1]) if len(axes) == 2 else 1):
        raise LibertyError(f"{table['kind']} {table['name']} has {len(values)} values for its index")
    row = interpolate(indices[0], points[axes[0]])
    if len(axes) == 1:
        lower, upper, fraction = row
        return values[lower] + fraction * (values[upper] - values[lower])
    width = len(indices[1])
    column = interpolate(indices[1], points[axes[1]])

    def at(first, second):
        return values[first * width + second]

    low = at(row[0], column[0]) + column[2] * (at(row[0], column[1]) - at(row[0], column[0]))
    high = at(row[1], column[0]) + column[2] * (at(row[1], column[1]) - at(row[1], column[0]))
    return low + row[2] * (high - low)


class Library:
    def __init__(self, path):
        self.path = path
        root, _ = read_tree(path)
        libraries = children(root, "library")
        if len(libraries) != 1:
            raise LibertyError(f"{path} holds {len(libraries)} libraries")
        self.library = libraries[0]
        self.templates = {group["name"]: group for group in self.library["children"]
                          if group["kind"] in ("power_lut_template", "lu_table_template")}
        nominal = children(self.library, "operating_conditions")
        voltage = attribute(nominal[0], "voltage") if nominal else attribute(self.library, "nom_voltage")
        if voltage is None:
            raise LibertyError(f"{path} gives no voltage")
        self.voltage = float(voltage)

    def pin(self, cell, pin):
        return only(only(self.library, "cell", cell), "pin", pin)

    def capacitance(self, cell, pin):
        value = attribute(self.pin(cell, pin), "capacitance")
        if value is None:
            raise LibertyError(f"{cell}/{pin} has no capacitance")
        return float(value)

    def input_energy(self, cell, pin, high, slew):
        """Internal energy (pJ) of one rise and one fall at an input pin as OpenSTA's report counts it:
        every table weighted by its when's duty at the chances in high, a table without when by 1."""
        tables = children(self.pin(cell, pin), "internal_power")
        if not tables:
            raise LibertyError(f"{cell}/{pin} has no internal power")
        total = 0.0
        for table in tables:
            when = attribute(table, "when")
            weight = probability(when, high) if when else 1.0
            for edge in ("rise_power", "fall_power"):
                for group in children(table, edge):
                    total += weight * table_value(group, self.templates, slew, 0.0)
        return total

    def output_energy(self, cell, pin, related, slew, load):
        """Internal energy (pJ) of one rise and one fall at an output pin from its related pin's
        table, the only one where the cell has a single table for that arc."""
        tables = [table for table in children(self.pin(cell, pin), "internal_power")
                  if attribute(table, "related_pin") == related and not attribute(table, "when")]
        if len(tables) != 1:
            raise LibertyError(f"{cell}/{pin} has {len(tables)} plain tables related to {related}")
        return sum(table_value(group, self.templates, slew, load)
                   for edge in ("rise_power", "fall_power") for group in children(tables[0], edge))
