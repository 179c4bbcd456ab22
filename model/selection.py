import argparse
import random

# COMPONENTS
COMPONENT_COUNT = 18
FIRST_TRIMMED = 4  # P3
LAST_TRIMMED = 16  # S5
WEIGHTS = [0, 1, 2, 4] + [8] + [8 << (k // 2) for k in range(12)] + [0]  # LSB, component index order


def level_components(level):
    """Components of an MSB level: P3 alone at level 0, the pair P(j+3), S(j-1) at level j."""
    if level == 0:
        return [FIRST_TRIMMED]
    return [2 * level + 3, 2 * level + 4]


def component_words(words):
    """Trim words by component index, from a mapping, a list indexed by component, or 13 words for 4..16."""
    if isinstance(words, dict):
        return {c: int(words.get(c, 0)) for c in range(FIRST_TRIMMED, LAST_TRIMMED + 1)}
    words = list(words)
    if len(words) == LAST_TRIMMED - FIRST_TRIMMED + 1:
        return {FIRST_TRIMMED + i: int(w) for i, w in enumerate(words)}
    return {c: int(words[c]) for c in range(FIRST_TRIMMED, LAST_TRIMMED + 1)}


# SELECTION RULE
def site_decisions(code, words):
    """Fixed components of a trial code, then each site from the top with its options and their errors."""
    eps = component_words(words)
    msb = code >> 3

    def bit(level):
        return (msb >> level) & 1

    sites = [j for j in range(1, 7) if bit(j) and not bit(j - 1)]
    fixed = [c for j in range(7) if bit(j) and j not in sites for c in level_components(j)]

    decisions = []
    running = sum(eps[c] for c in fixed)
    for j in reversed(sites):
        primary, secondary = level_components(j)
        below = level_components(j - 1)
        options = [[primary, secondary], [primary] + below, [secondary] + below]
        errors = [running + sum(eps[c] for c in option) for option in options]
        # min keeps the first of equal errors, so ties go to both, then primary
        best = min(range(3), key=lambda i: abs(errors[i]))
        decisions.append((j, options, errors, best))
        running = errors[best]
    return fixed, decisions


def selected_components(code, words):
    """MSB components of the assembly chosen for a trial code, and the sum of their words."""
    eps = component_words(words)
    fixed, decisions = site_decisions(code, eps)
    chosen = fixed + [c for _, options, _, best in decisions for c in options[best]]
    return sorted(chosen), sum(eps[c] for c in chosen)


def assembly(code, words):
    """P-array plate states (1 = vref) of a trial code, component index order, T and U at vss."""
    plates = [0] * COMPONENT_COUNT
    for k in range(3):
        plates[1 + k] = (code >> k) & 1
    for c in selected_components(code, words)[0]:
        plates[c] = 1
    return plates


def assembly_error(code, words):
    """Sum of the trim words of the chosen assembly, in sixteenths of an LSB."""
    return selected_components(code, words)[1]


def ideal_value(plates):
    """DAC value of a P-array plate state with ideal weights, in LSB."""
    return sum(w for w, p in zip(WEIGHTS, plates) if p)


# SAR SEQUENCE
def trial_codes(code):
    """Trial codes for bits 9 down to 0 of a conversion that ends at code."""
    trials = []
    for k in range(9, -1, -1):
        upper = code & ~((2 << k) - 1) & 0x3FF
        trials.append(upper | (1 << k))
    return trials


def plates_hex(plates):
    return format(sum(p << i for i, p in enumerate(plates)), "05x")


# VECTORS FOR THE LOGIC BENCH
FINDING_9_WORDS = {15: 1, 16: -2, 13: 1, 14: 1, 4: 1, 11: -2}
OPTIONS = ("both", "primary", "secondary")
TIE_KINDS = {(pair, kind) for pair in ("both-primary", "both-secondary", "primary-secondary")
             for kind in ("same error", "first above", "first below")}
CARRY_KINDS = {(site, chosen, other, picked, instead)
               for site in ("first", "second") for chosen in OPTIONS for other in OPTIONS
               for picked in OPTIONS for instead in OPTIONS if chosen != other and picked != instead}


def tie_kinds(words):
    """Kinds of tie that the order of preference settles, over all trial codes."""
    kinds = set()
    for code in range(0, 1024, 8):  # the selection reads code[9:3] only
        for _, _, errors, _ in site_decisions(code, words)[1]:
            least = min(abs(e) for e in errors)
            first = [abs(e) for e in errors].index(least)
            for a, b in ((0, 1), (0, 2), (1, 2)):
                if a == first and abs(errors[b]) == least:
                    kind = "same error" if errors[a] == errors[b] else (
                        "first above" if errors[a] > 0 else "first below")
                    kinds.add((f"{OPTIONS[a]}-{OPTIONS[b]}", kind))
    return kinds


def carry_kinds(code, words):
    """Ways in which another choice at one site would have changed the choice at the next site."""
    kinds = set()
    decisions = site_decisions(code, words)[1]
    for site, (earlier, later) in zip(("first", "second"), zip(decisions, decisions[1:])):
        _, _, earlier_errors, chosen = earlier
        _, _, later_errors, picked = later
        for other in range(3):
            if other == chosen:
                continue
            shift = earlier_errors[other] - earlier_errors[chosen]
            instead = min(range(3), key=lambda i: abs(later_errors[i] + shift))
            if instead != picked:
                kinds.add((site, OPTIONS[chosen], OPTIONS[other], OPTIONS[picked], OPTIONS[instead]))
    return kinds


def bench_sets(seed, count):
    """Trim sets and their input codes.

    Finding 9, a narrow set with every kind of tie and both extremes run over
    all codes. Seeded sets follow, each with the codes that show a kind of
    carry from one site to the next not seen before, until all have been
    seen. Random sets over all codes come last.
    """
    rng = random.Random(seed)
    components = range(FIRST_TRIMMED, LAST_TRIMMED + 1)
    every_code = list(range(1024))
    sets = [(component_words(FINDING_9_WORDS), every_code)]

    for n in range(10000):
        span = 2 + n % 3
        words = {c: rng.randint(-span, span) for c in components}
        if tie_kinds(words) == TIE_KINDS:
            sets.append((words, every_code))
            break
    else:
        raise RuntimeError("no narrow set shows every kind of tie")

    sets.append(({c: 511 for c in components}, every_code))
    sets.append(({c: -512 for c in components}, every_code))

    seen = set()
    for n in range(1000):
        span = (3, 8, 24)[n % 3]
        words = {c: rng.randint(-span, span) for c in components}
        codes = []
        for code in every_code:
            kinds = carry_kinds(code, words)
            if kinds - seen:
                seen |= kinds
                codes.append(code)
        if codes:
            sets.append((words, codes))
        if seen == CARRY_KINDS:
            break
    else:
        raise RuntimeError("seeded sets do not show every kind of carry")

    spans = [(-3, 3), (-24, 24), (-512, 511)]
    for n in range(count):
        low, high = spans[n % len(spans)]
        sets.append(({c: rng.randint(low, high) for c in components}, every_code))
    return sets


def write_vectors(path, seed, count):
    """Lines 'trim' and 13 words, each followed by lines 'conv', the code, ten trial and the final plates."""
    with open(path, "w") as out:
        for eps, codes in bench_sets(seed, count):
            out.write("trim " + " ".join(str(eps[c]) for c in range(FIRST_TRIMMED, LAST_TRIMMED + 1)) + "\n")
            for code in codes:
                trials = trial_codes(code)
                plates = [assembly(t, eps) for t in trials] + [assembly(code, eps)]
                for t, p in zip(trials + [code], plates):
                    assert ideal_value(p) == t
                out.write(f"conv {code:03x} " + " ".join(plates_hex(p) for p in plates) + f" {code:03x}\n")


def main():
    parser = argparse.ArgumentParser(description="Write the logic bench vectors.")
    parser.add_argument("--vectors", required=True, help="output file")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--sets", type=int, default=6, help="random trim sets after the fixed ones")
    args = parser.parse_args()

    finding_code = 65 << 3
    print(f"finding9_error_sixteenths = {assembly_error(finding_code, FINDING_9_WORDS)}")
    write_vectors(args.vectors, args.seed, args.sets)


if __name__ == "__main__":
    main()
