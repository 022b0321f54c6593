"""Core slots: never more heavy runs than cores; the foreground first, then the largest."""
import threading
import time

from idring import runs


def test_waiting_runs_are_served_foreground_first_then_largest():
    order, lock = [], threading.Lock()
    n = runs.cores()
    hold = [runs.slot() for _ in range(n)]          # take every core
    for h in hold:
        h.__enter__()

    def ask(tag, cost, background):
        def go():
            with runs.slot(cost):
                with lock:
                    order.append(tag)
        if background:
            return threading.Thread(target=runs.in_background, args=(go,))
        return threading.Thread(target=go)

    threads = [ask("bg-large", 1e9, True), ask("small", 1, False), ask("large", 3, False), ask("mid", 2, False)]
    for t in threads:
        t.start()
    while len(runs._WAITING) < len(threads):        # all four queued behind the held cores
        time.sleep(0.01)
    hold.pop().__exit__(None, None, None)          # free one core: the four pass through it in turn
    for t in threads:
        t.join()
    for h in hold:
        h.__exit__(None, None, None)
    assert order == ["large", "mid", "small", "bg-large"], order


def test_no_more_runs_than_cores_at_once():
    busy, peak, lock = [0], [0], threading.Lock()

    def go():
        with runs.slot():
            with lock:
                busy[0] += 1
                peak[0] = max(peak[0], busy[0])
            time.sleep(0.02)
            with lock:
                busy[0] -= 1
    with runs.Pool(max_workers=4 * runs.cores()) as ex:
        list(ex.map(lambda _: go(), range(8 * runs.cores())))
    assert 1 <= peak[0] <= runs.cores()        # (other runs of the session may hold cores)


def test_the_profile_sums_core_time_by_kind(tmp_path):
    import json
    from idring import profile
    recs = [("ngspice bench cml_buf_x1/lib_typ/bench_27.0", 10.0, True), ("ngspice nldm x/nldm_typ/nldm_27.0", 4.0, True),
            ("ngspice bench cml_buf_x1/lib_typ/bench_27.0", 1.0, False), ("drc abutment_array_0", 100.0, True),
            ("drc idring_sheet", 20.0, True), ("lvs cml_buf_x1", 3.0, True), ("kpex cml_buf_x1", 6.0, True),
            ("drc place_drc", 30.0, False), ("lvs place_lvs", 12.0, False), ("fault ptat_removed", 15.0, False),
            ("ngspice indep cml_buf_x1_typ_27/indep_gate/gate", 2.0, False), ("ngspice fo1 cml_buf_x1/fo1_typ27/fo1", 0.5, False)]
    (tmp_path / runs.LOG.name).write_text("".join(json.dumps({"label": l, "seconds": s, "background": b}) + "\n"
                                                   for l, s, b in recs))
    got = {g: (n, s) for g, n, s in profile.rows(tmp_path)}
    assert got == {"characterisation: FO1 benches": (1, 10.0), "characterisation: NLDM grids": (1, 4.0),
                   "extraction (kpex)": (1, 6.0), "kit DRC: abutment arrays": (1, 100.0),
                   "kit DRC: library sheet": (1, 20.0), "kit LVS: cells and damaged copies": (1, 3.0),
                   "kit DRC/LVS: test structures (idring place)": (2, 42.0), "the tests' own simulations": (1, 1.0),
                   "the independent bench: Liberty entries and published figures (tests/indep/)": (2, 2.5),
                   "faults: damaged copies of the tree run as idring (tests/faults/)": (1, 15.0)}
