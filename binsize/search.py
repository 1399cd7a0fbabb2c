"""Search for the least largest case of a problem under its margins: a Sobol sample, then SLSQP from many starts."""

import concurrent.futures
import dataclasses
import math

import numpy as np
from scipy import optimize, stats

# a point counts as feasible where no margin is below this; the margins carry their own allowance
FEASIBLE = -1e-6

# weight of a missed margin against the objective when the sample is ranked
PENALTY = 100.0

# starts of one split closer than this in the unit box are one start
DISTINCT = 0.15

# a step out of range is charged RECOVERY per unit of distance from the run's start; a run that
# improves its start by less than IMPROVEMENT is the last
RECOVERY = 10.0
IMPROVEMENT = 1e-3


@dataclasses.dataclass
class Point:
    """One evaluated point: its split, its continuous values, its cases and margins (None out of range)."""
    split: tuple
    values: np.ndarray
    cases: np.ndarray = None
    margins: np.ndarray = None

    @property
    def evaluated(self):
        return self.cases is not None

    @property
    def objective(self):
        return float(np.max(self.cases)) if self.evaluated else math.inf

    @property
    def shortfall(self):
        return float(np.sum(np.maximum(-self.margins, 0.0))) if self.evaluated else math.inf

    @property
    def feasible(self):
        return self.evaluated and float(np.min(self.margins)) >= FEASIBLE

    @property
    def score(self):
        return self.objective + PENALTY * self.shortfall


@dataclasses.dataclass
class Result:
    best: Point
    evaluations: int
    starts: int
    local: list
    closest: Point = None


def better(first, second):
    """The feasible point of the lower objective; ties go to the first."""
    if second is None or not second.feasible:
        return first
    if first is None or not first.feasible or second.objective < first.objective:
        return second
    return first


def evaluate(problem, split, values):
    """A Point of the problem; a point that the problem cannot evaluate has no cases."""
    found = problem.cases(split, np.asarray(values, dtype=float))
    if found is None:
        return Point(split, np.array(values, dtype=float))
    cases, margins = found
    return Point(split, np.array(values, dtype=float), np.asarray(cases, dtype=float), np.asarray(margins, dtype=float))


def unit_box(problem):
    low = np.array([bound[0] for bound in problem.bounds], dtype=float)
    high = np.array([bound[1] for bound in problem.bounds], dtype=float)
    return low, high - low


def sample_chunk(problem, split, block):
    return [evaluate(problem, split, values) for values in block]


def local(problem, start, maxiter, step, restarts=3):
    """SLSQP from a start on the largest case as an epigraph variable, every case below it and every margin above 0.

    The variables are scaled to the unit box. A start that misses a margin is first
    carried to the margins by the least squares of its misses. A start out of the problem's range
    is infeasible and left alone, and a step out of range takes the start's figures, worsened by
    its distance from the start, so the solver has a way back. SLSQP runs again from the best
    feasible point while a run improves it, restarts times at most. The best feasible point
    visited is returned, with the count of evaluations and the last run's message.
    """
    low, span = unit_box(problem)
    cache = {}
    best = start if start.feasible else None

    def point(unit):
        nonlocal best
        unit = np.clip(unit, 0.0, 1.0)
        key = tuple(np.round(unit, 12))
        if key not in cache:
            cache[key] = evaluate(problem, start.split, low + span * unit)
            best = better(best, cache[key])
        return cache[key]

    if not start.evaluated:
        return None, 0, "the start is out of range"
    anchor = (start.values - low) / span

    # least squares of the missed margins, for a start that misses any
    if not start.feasible:
        def missed(unit):
            found = point(unit)
            if not found.evaluated:
                return 1e3 * (1.0 + np.linalg.norm(np.clip(unit, 0.0, 1.0) - anchor))
            return float(np.sum(np.minimum(found.margins, 0.0) ** 2))

        restored = optimize.minimize(missed, anchor, method="L-BFGS-B", bounds=[(0.0, 1.0)] * len(anchor),
                                     options={"maxiter": maxiter, "eps": step})
        if point(restored.x).evaluated:
            start, anchor = point(restored.x), np.clip(restored.x, 0.0, 1.0)

    def constraints(variables):
        unit, level = variables[:-1], variables[-1]
        found = point(unit)
        if not found.evaluated:
            distance = RECOVERY * np.linalg.norm(np.clip(unit, 0.0, 1.0) - anchor)
            return np.concatenate([level - (origin.cases + distance), origin.margins - distance])
        return np.concatenate([level - found.cases, found.margins])

    gradient = np.zeros(len(anchor) + 1)
    gradient[-1] = 1.0
    message = "no run"
    for _ in range(restarts):
        origin = best if best is not None else start
        anchor = (origin.values - low) / span
        solved = optimize.minimize(lambda variables: variables[-1], np.append(anchor, origin.objective),
                                   jac=lambda variables: gradient, method="SLSQP",
                                   bounds=[(0.0, 1.0)] * len(anchor) + [(None, None)],
                                   constraints=[{"type": "ineq", "fun": constraints}],
                                   options={"maxiter": maxiter, "ftol": 1e-9, "eps": step})
        point(solved.x[:-1])
        message = solved.message
        if best is None or best is origin or best.objective > origin.objective * (1 - IMPROVEMENT):
            break
    return best, len(cache), message


def starts_of(problem, points, count):
    """The best distinct points of one split by score, at most count of them, apart in the unit box."""
    low, span = unit_box(problem)
    chosen = []
    for found in sorted(points, key=lambda item: (item.score, tuple(item.values))):
        if not found.evaluated or len(chosen) == count:
            continue
        if all(np.linalg.norm((found.values - other.values) / span) > DISTINCT for other in chosen):
            chosen.append(found)
    return chosen


def search(problem, seed, samples, starts, maxiter, jobs=1, given=(), step=1e-3, report=None):
    """The feasible point of the least largest case over every split of the problem.

    samples points of a scrambled Sobol sequence (seed) are evaluated at every split, the best
    distinct starts of each split by the penalised score go to SLSQP, and so does every given
    point. Starts run in parallel on jobs processes, one each. report(stage, evaluations, best)
    is called as work completes. Returns a Result whose best is None where nothing feasible was found.
    """
    low, span = unit_box(problem)
    sobol = stats.qmc.Sobol(len(span), scramble=True, seed=seed)
    unit = sobol.random(samples)
    block = [low + span * row for row in unit]
    evaluations = 0
    best = closest = None
    sampled = {}
    pool = concurrent.futures.ProcessPoolExecutor(max_workers=jobs) if jobs > 1 else None
    try:
        chunks = [(split, block[index:index + 64]) for split in problem.splits for index in range(0, samples, 64)]
        if pool:
            futures = [pool.submit(sample_chunk, problem, split, part) for split, part in chunks]
            results = (future.result() for future in futures)
        else:
            results = (sample_chunk(problem, split, part) for split, part in chunks)
        for (split, part), found in zip(chunks, results):
            sampled.setdefault(split, []).extend(found)
            evaluations += len(found)
            for each in found:
                best = better(best, each)
                if each.evaluated and (closest is None or each.score < closest.score):
                    closest = each
            if report and len(sampled[split]) == samples:
                report(f"sample of split {split}", evaluations, best)

        chosen = [start for split in problem.splits for start in starts_of(problem, sampled[split], starts)]
        chosen += [start for start in given]
        for start in given:
            best = better(best, start)
        if pool:
            futures = [pool.submit(local, problem, start, maxiter, step) for start in chosen]
            results = (future.result() for future in futures)
        else:
            results = (local(problem, start, maxiter, step) for start in chosen)
        messages = []
        for index, (found, count, message) in enumerate(results):
            evaluations += count
            best = better(best, found)
            messages.append((found.objective if found and found.feasible else math.inf, message))
            if report:
                report(f"start {index + 1} of {len(chosen)}", evaluations, best)
    finally:
        if pool:
            pool.shutdown()
    return Result(best, evaluations, len(chosen), messages, closest)


def progress(stage, describe, stream=None):
    """A report function that prints the stage, the step, the evaluations and the best feasible point."""
    def report(step, evaluations, best):
        text = describe(best) if best is not None and best.feasible else "no feasible point yet"
        print(f"{stage}: {step}, {evaluations} evaluations, {text}", file=stream, flush=True)
    return report
