"""One way to run CP-SAT here: a fixed seed, one worker and a deterministic-time limit (a
count of work, not wall seconds), so a loaded machine gives the same answer."""
import time

from ortools.sat.python import cp_model

SEED, WORKERS = 1, 1


class NoSolution(RuntimeError):
    pass


def solve(model: cp_model.CpModel, deterministic_time: float, what: str) -> tuple:
    """(solver, status name, wall seconds) of a model that has a solution; NoSolution if not."""
    s = cp_model.CpSolver()
    s.parameters.random_seed = SEED
    s.parameters.num_workers = WORKERS
    s.parameters.max_deterministic_time = deterministic_time
    t0 = time.time()
    st = s.Solve(model)
    dt = time.time() - t0
    if st not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        raise NoSolution(f"{what}: CP-SAT found none ({s.StatusName(st)}) within {deterministic_time} "
                         "deterministic time units")
    return s, s.StatusName(st), dt
