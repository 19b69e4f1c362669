# ======================================================================
# cpsat_routing.py    CP-SAT answers a Boolean SMT-LIB2 routing query
# ======================================================================

import argparse
import re
import sys
import time

import z3
from ortools.sat.python import cp_model

WORKERS = 1
SEED    = 7

# ----------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------


class Refused(Exception):
    pass


# ----------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------

# Parentheses inside comments, strings and quoted symbols are not counted.
LEXEME   = re.compile(r'[()]|;[^\n]*|"(?:[^"]|"")*"|\|[^|]*\|')
HEAD     = re.compile(r"\(\s*([^\s()]+)")
DECLARE  = re.compile(r"\(\s*declare-const\s+([^\s()]+)\s+([^\s()]+)\s*\)\Z")
FUNCTION = re.compile(r"\(\s*declare-fun\s+([^\s()]+)\s*\(\s*\)\s*([^\s()]+)\s*\)\Z")
DEFINE   = re.compile(r"\(\s*define-fun\s+([^\s()]+)\s*\(\s*\)\s*([^\s()]+)\s+", re.S)

# Options and information for z3 do not bear on the answer.
PASSED   = {"set-option", "set-info", "set-logic"}


def commands(text):
    depth = 0
    start = 0
    last = 0
    for found in LEXEME.finditer(text):
        lexeme = found.group()
        if depth == 0:
            gap = text[last:found.start()].strip()
            if gap:
                raise Refused(f"text outside a command: {gap[:60]}")
            if lexeme[0] == ";":
                last = found.end()
                continue
            if lexeme == ")":
                raise Refused(f"unbalanced parentheses: ')' at character {found.start()}")
            if lexeme != "(":
                raise Refused(f"text outside a command: {lexeme[:60]}")
            start = found.start()
            depth = 1
        elif lexeme == "(":
            depth += 1
        elif lexeme == ")":
            depth -= 1
            if depth == 0:
                last = found.end()
                yield text[start:last]
    if depth != 0:
        raise Refused("unbalanced parentheses: the query ends inside a command")
    if text[last:].strip():
        raise Refused(f"text outside a command: {text[last:].strip()[:60]}")


def declared(name, sort, names):
    if sort != "Bool":
        raise Refused(f"{name} has sort {sort}, and only Bool is supported")
    if name in names:
        raise Refused(f"{name} is declared twice")
    names[name] = len(names)


# A definition without arguments becomes a declared name and its
# equation, so that its value can be asked and counted like any other.
def rewrite(text):
    names = {}
    parts = []
    for command in commands(text):
        head = HEAD.match(command)
        word = head.group(1) if head else "()"
        if word == "assert":
            parts.append(command)
        elif word == "declare-const":
            match = DECLARE.match(command)
            if not match:
                raise Refused(f"declare-const could not be read: {command[:80]}")
            declared(match.group(1), match.group(2), names)
            parts.append(command)
        elif word == "declare-fun":
            match = FUNCTION.match(command)
            if not match:
                raise Refused(f"declare-fun with arguments: {command[:80]}")
            declared(match.group(1), match.group(2), names)
            parts.append(f"(declare-const {match.group(1)} {match.group(2)})")
        elif word == "define-fun":
            match = DEFINE.match(command)
            if not match:
                raise Refused(f"define-fun with arguments: {command[:80]}")
            name, sort = match.group(1), match.group(2)
            declared(name, sort, names)
            body = command[match.end():-1]
            parts.append(f"(declare-const {name} Bool)\n(assert (= {name} {body}))")
        elif word in PASSED:
            continue
        else:
            raise Refused(f"unsupported command: {word}")
    return "\n".join(parts), names


# ----------------------------------------------------------------------
# Translation
# ----------------------------------------------------------------------

KIND_NAMES = {
    z3.Z3_OP_TRUE:          "true",
    z3.Z3_OP_FALSE:         "false",
    z3.Z3_OP_AND:           "and",
    z3.Z3_OP_OR:            "or",
    z3.Z3_OP_NOT:           "not",
    z3.Z3_OP_IMPLIES:       "=>",
    z3.Z3_OP_EQ:            "=",
    z3.Z3_OP_PB_AT_MOST:    "at-most",
    z3.Z3_OP_PB_AT_LEAST:   "at-least",
    z3.Z3_OP_PB_LE:         "pble",
    z3.Z3_OP_PB_GE:         "pbge",
    z3.Z3_OP_PB_EQ:         "pbeq",
    z3.Z3_OP_UNINTERPRETED: "name",
}

COUNTS = {z3.Z3_OP_PB_AT_MOST, z3.Z3_OP_PB_AT_LEAST, z3.Z3_OP_PB_LE, z3.Z3_OP_PB_GE, z3.Z3_OP_PB_EQ}


def negate(literal):
    if literal is True or literal is False:
        return not literal
    return ~literal


# A literal is True, False or a CP-SAT literal. A term that is not a name
# gets a literal of its own, equivalent to the term, once per z3 term.
class Translator:
    def __init__(self, names):
        self.model = cp_model.CpModel()
        self.context = z3.main_ctx().ref()
        self.variables = [self.model.new_bool_var(name) for name in names]
        self.by_name = names
        self.literals = {}

    # Raw z3 terms, read through the C interface for speed
    def node(self, term):
        context = self.context
        if z3.Z3_get_ast_kind(context, term) != z3.Z3_APP_AST:
            raise Refused("unsupported construct: a quantifier, variable or numeral")
        function = z3.Z3_get_app_decl(context, term)
        kind = z3.Z3_get_decl_kind(context, function)
        if kind not in KIND_NAMES:
            name = z3.Z3_get_symbol_string(context, z3.Z3_get_decl_name(context, function))
            raise Refused(f"unsupported construct: {name}")
        count = z3.Z3_get_app_num_args(context, term)
        arguments = [z3.Z3_get_app_arg(context, term, index) for index in range(count)]
        return kind, function, arguments

    def name(self, function):
        name = z3.Z3_get_symbol_string(self.context, z3.Z3_get_decl_name(self.context, function))
        if name not in self.by_name:
            raise Refused(f"{name} is used but not declared")
        return self.variables[self.by_name[name]]

    def parameters(self, kind, function, count):
        context = self.context
        number = z3.Z3_get_decl_num_parameters(context, function)
        values = []
        for index in range(number):
            if z3.Z3_get_decl_parameter_kind(context, function, index) != z3.Z3_PARAMETER_INT:
                raise Refused(f"unsupported construct: {KIND_NAMES[kind]} with a parameter that is not an integer")
            values.append(z3.Z3_get_decl_int_parameter(context, function, index))
        if kind in (z3.Z3_OP_PB_AT_MOST, z3.Z3_OP_PB_AT_LEAST):
            if number != 1:
                raise Refused(f"{KIND_NAMES[kind]} with {number} parameters")
            return values[0], [1] * count
        if number != count + 1:
            raise Refused(f"{KIND_NAMES[kind]} with {number - 1} weights for {count} terms")
        return values[0], values[1:]

    # The weighted sum of a count as CP-SAT terms, constants folded
    def sum(self, kind, function, arguments):
        bound, weights = self.parameters(kind, function, len(arguments))
        terms, factors, constant = [], [], 0
        for weight, argument in zip(weights, arguments):
            literal = self.literal(argument)
            if literal is True:
                constant += weight
            elif literal is not False:
                terms.append(literal)
                factors.append(weight)
        expression = cp_model.LinearExpr.weighted_sum(terms, factors)
        low = sum(weight for weight in factors if weight < 0)
        high = sum(weight for weight in factors if weight > 0)
        if kind in (z3.Z3_OP_PB_AT_MOST, z3.Z3_OP_PB_LE):
            return expression, low, bound - constant, low, high
        if kind in (z3.Z3_OP_PB_AT_LEAST, z3.Z3_OP_PB_GE):
            return expression, bound - constant, high, low, high
        return expression, bound - constant, bound - constant, low, high

    def literal(self, term):
        key = z3.Z3_get_ast_id(self.context, term)
        found = self.literals.get(key)
        if found is not None:
            return found
        kind, function, arguments = self.node(term)
        if kind == z3.Z3_OP_UNINTERPRETED:
            if arguments:
                raise Refused("unsupported construct: a function with arguments")
            literal = self.name(function)
        elif kind == z3.Z3_OP_TRUE:
            literal = True
        elif kind == z3.Z3_OP_FALSE:
            literal = False
        elif kind == z3.Z3_OP_NOT:
            literal = negate(self.literal(arguments[0]))
        elif kind == z3.Z3_OP_AND:
            literal = self.conjunction([self.literal(argument) for argument in arguments])
        elif kind == z3.Z3_OP_OR:
            literal = negate(self.conjunction([negate(self.literal(argument)) for argument in arguments]))
        elif kind == z3.Z3_OP_IMPLIES:
            premise, conclusion = self.pair(kind, arguments)
            literal = negate(self.conjunction([premise, negate(conclusion)]))
        elif kind == z3.Z3_OP_EQ:
            literal = self.equal(*self.pair(kind, arguments))
        else:
            literal = self.count(kind, function, arguments)
        self.literals[key] = literal
        return literal

    def pair(self, kind, arguments):
        if len(arguments) != 2:
            raise Refused(f"unsupported construct: {KIND_NAMES[kind]} of {len(arguments)} terms")
        return self.literal(arguments[0]), self.literal(arguments[1])

    # A literal that holds exactly when all the given ones hold
    def conjunction(self, literals):
        if any(literal is False for literal in literals):
            return False
        literals = [literal for literal in literals if literal is not True]
        if not literals:
            return True
        if len(literals) == 1:
            return literals[0]
        both = self.model.new_bool_var("")
        self.model.add_bool_and(literals).only_enforce_if(both)
        self.model.add_bool_or([negate(literal) for literal in literals]).only_enforce_if(~both)
        return both

    def equal(self, left, right):
        if isinstance(left, bool) and isinstance(right, bool):
            return left == right
        if isinstance(left, bool):
            left, right = right, left
        if isinstance(right, bool):
            return left if right else negate(left)
        same = self.model.new_bool_var("")
        self.model.add(left == right).only_enforce_if(same)
        self.model.add(left != right).only_enforce_if(~same)
        return same

    def count(self, kind, function, arguments):
        expression, low, high, least, most = self.sum(kind, function, arguments)
        if low <= least and high >= most:
            return True
        if low > high or low > most or high < least:
            return False
        holds = self.model.new_bool_var("")
        self.model.add_linear_constraint(expression, low, high).only_enforce_if(holds)
        outside = cp_model.Domain.from_intervals([[least, low - 1], [high + 1, most]])
        self.model.add_linear_expression_in_domain(expression, outside).only_enforce_if(~holds)
        return holds

    # Asserts a term under enforcement literals, without a literal for
    # the term itself wherever CP-SAT takes the constraint directly.
    def require(self, term, enforcement):
        kind, function, arguments = self.node(term)
        if kind == z3.Z3_OP_AND:
            for argument in arguments:
                self.require(argument, enforcement)
        elif kind == z3.Z3_OP_IMPLIES:
            if len(arguments) != 2:
                raise Refused(f"unsupported construct: => of {len(arguments)} terms")
            premise = self.node(arguments[0])
            parts = premise[2] if premise[0] == z3.Z3_OP_AND else [arguments[0]]
            literals = [self.literal(part) for part in parts]
            if any(literal is False for literal in literals):
                return
            self.require(arguments[1], enforcement + [literal for literal in literals if literal is not True])
        elif kind == z3.Z3_OP_OR:
            literals = [self.literal(argument) for argument in arguments]
            if not any(literal is True for literal in literals):
                self.clause([literal for literal in literals if literal is not False], enforcement)
        elif kind == z3.Z3_OP_EQ:
            left, right = self.pair(kind, arguments)
            if isinstance(left, bool) or isinstance(right, bool):
                same = self.equal(left, right)
                if same is not True:
                    self.clause([] if same is False else [same], enforcement)
            else:
                self.clause([negate(left), right], enforcement)
                self.clause([left, negate(right)], enforcement)
        elif kind in COUNTS:
            expression, low, high, least, most = self.sum(kind, function, arguments)
            if low <= least and high >= most:
                return
            if low > high or low > most or high < least:
                self.clause([], enforcement)
            else:
                self.model.add_linear_constraint(expression, low, high).only_enforce_if(enforcement)
        else:
            literal = self.literal(term)
            if literal is not True:
                self.clause([] if literal is False else [literal], enforcement)

    def clause(self, literals, enforcement):
        self.model.add_bool_or(literals + [negate(literal) for literal in enforcement])


# ----------------------------------------------------------------------
# Solving
# ----------------------------------------------------------------------


# One worker searches without the LP relaxation. On the kept ULPFF
# routing it found a model at 134 units, where eight interleaved workers
# had none at 2,005, and one worker repeats its answer on any machine.
def solver(limit):
    engine = cp_model.CpSolver()
    engine.parameters.num_workers = WORKERS
    engine.parameters.random_seed = SEED
    engine.parameters.linearization_level = 0
    engine.parameters.max_deterministic_time = limit
    return engine


def listed(path, by_name, what):
    with open(path) as handle:
        names = handle.read().split()
    for name in names:
        if name not in by_name:
            raise Refused(f"{what} names {name}, which the query does not declare")
    return names


def report(line):
    print(line, file=sys.stderr, flush=True)


# The objective puts the Metal2 count before the wire length, each
# vertex outweighing every wire.
def minimise(translation, first, metal2, wires, limit):
    model = translation.model
    by_name, variables = translation.by_name, translation.variables
    vertices = [variables[by_name[name]] for name in metal2]
    edges = [variables[by_name[name]] for name in wires]
    weight = len(edges) + 1
    objective = weight * cp_model.LinearExpr.sum(vertices) + cp_model.LinearExpr.sum(edges)
    counted = lambda values, names: sum(values[by_name[name]] for name in names)
    start = weight * counted(first, metal2) + counted(first, wires)

    # The first model bounds the objective and hints every variable.
    model.add(objective <= start)
    model.minimize(objective)
    for index, value in enumerate(first):
        model.add_hint(model.get_bool_var_from_proto_index(index), bool(value))

    engine = solver(limit)
    status = engine.solve(model)
    units = engine.response_proto.deterministic_time
    if status in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        best = list(engine.response_proto.solution)
        proven = "proven least" if status == cp_model.OPTIMAL else "not proven least"
    elif status == cp_model.UNKNOWN:
        best, proven = first, "not improved"
    else:
        raise Refused(f"minimisation answered {engine.status_name(status)} on a model that the first one satisfies")
    report(f"minimised metal2 {counted(first, metal2)} to {counted(best, metal2)}, "
           f"wires {counted(first, wires)} to {counted(best, wires)}, {proven}, units {units:.3f}")
    return best, units


def main():
    parser = argparse.ArgumentParser(description="Answers a Boolean SMT-LIB2 query with CP-SAT.")
    parser.add_argument("query", help="query file, or - for standard input")
    parser.add_argument("--limit", type=float, required=True, help="deterministic time of the first solve")
    parser.add_argument("--improve", type=float, help="deterministic time of the minimisation")
    parser.add_argument("--names", help="file of the names whose values are printed")
    parser.add_argument("--minimise", help="file of the names whose count is minimised first")
    parser.add_argument("--wires", help="file of the names whose count is minimised second")
    options = parser.parse_args()
    if options.wires and not options.minimise:
        parser.error("--wires needs --minimise")
    if bool(options.minimise) != (options.improve is not None):
        parser.error("--minimise and --improve go together")
    if options.improve is not None and not options.improve > 0:
        parser.error("--improve must be positive")
    if not options.limit > 0:
        parser.error("--limit must be positive")

    try:
        started = time.monotonic()
        text = sys.stdin.read() if options.query == "-" else open(options.query).read()
        rewritten, by_name = rewrite(text)
        try:
            terms = z3.parse_smt2_string(rewritten)
        except z3.Z3Exception as error:
            message = error.value.decode() if isinstance(error.value, bytes) else str(error.value)
            raise Refused(f"z3 could not parse the query: {message.strip()}")
        names = listed(options.names, by_name, "--names") if options.names else []
        metal2 = listed(options.minimise, by_name, "--minimise") if options.minimise else []
        wires = listed(options.wires, by_name, "--wires") if options.wires else []

        # Translation
        translation = Translator(by_name)
        for index in range(len(terms)):
            translation.require(terms[index].as_ast(), [])
        model = translation.model
        invalid = model.validate()
        if invalid:
            raise Refused(f"CP-SAT refused the model: {invalid}")
        translated = time.monotonic() - started
        report(f"translated {len(terms)} asserts to {len(model.proto.variables)} variables and "
               f"{len(model.proto.constraints)} constraints in {translated:.1f} s")

        # First model
        engine = solver(options.limit)
        status = engine.solve(model)
        units = engine.response_proto.deterministic_time
        if status in (cp_model.OPTIMAL, cp_model.FEASIBLE):
            answer = "sat"
        elif status == cp_model.INFEASIBLE:
            answer = "unsat"
        elif status == cp_model.UNKNOWN:
            answer = "unknown"
        else:
            raise Refused(f"CP-SAT answered {engine.status_name(status)}")
        report(f"answered {answer} in {units:.3f} units and {time.monotonic() - started - translated:.1f} s")

        values = list(engine.response_proto.solution) if answer == "sat" else []
        total = units
        if answer == "sat" and metal2:
            values, spent = minimise(translation, values, metal2, wires, options.improve)
            total += spent
    except Refused as error:
        print(f"cpsat_routing: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"cpsat_routing: {error}", file=sys.stderr)
        return 2

    # The closing line gives the shim's own settings, so that the caller
    # can tell they are the ones it counts on.
    lines = [answer]
    if names and answer == "sat":
        pairs = [f"({name} {'true' if values[by_name[name]] else 'false'})" for name in names]
        lines.append("(" + "\n ".join(pairs) + ")")
    print("\n".join(lines), flush=True)
    report(f"workers {WORKERS} seed {SEED} units {total:.3f} seconds {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
