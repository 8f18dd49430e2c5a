import os
from concurrent.futures import ProcessPoolExecutor


def workers():
    return max(1, len(os.sched_getaffinity(0)))


def executor(scheduler=None, max_workers=None):
    if scheduler:
        from distributed import Client
        return Client(scheduler).get_executor()
    return ProcessPoolExecutor(max_workers=max_workers or workers())


def run_all(function, jobs, pool=None):
    """Map `function` over `jobs` (tuples of arguments), in order, on a pool."""
    jobs = list(jobs)
    if len(jobs) <= 1 and pool is None:
        return [function(*job) for job in jobs]
    owned = pool is None
    pool = pool or executor()
    try:
        futures = [pool.submit(function, *job) for job in jobs]
        return [future.result() for future in futures]
    finally:
        if owned:
            pool.shutdown()
