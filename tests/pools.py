import os


def ngspice_workers(jobs):
    """Runs at once for a pool of JOBS ngspice runs, one thread each.

    Every xdist worker takes an equal share of the cores that the suite may use, so that the workers'
    pools together run no more ngspice processes than there are cores."""
    cores = len(os.sched_getaffinity(0))
    share = cores // int(os.environ.get("PYTEST_XDIST_WORKER_COUNT", "1"))
    return max(1, min(jobs, share))
