import os
from concurrent.futures import ProcessPoolExecutor


def workers():
    return len(os.sched_getaffinity(0))


def run_all(function, jobs, max_workers=None):
    """Results of function over jobs, in order, on a process pool of one worker per core.

    Every job runs to its end before a failure is raised, so one bad job does not hide another.
    """
    jobs = list(jobs)
    with ProcessPoolExecutor(max_workers=max_workers or workers()) as pool:
        futures = [pool.submit(function, job) for job in jobs]
    outcomes = []
    for future in futures:
        error = future.exception()
        outcomes.append((None, error) if error else (future.result(), None))
    return outcomes
