import multiprocessing
import os
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from .errors import JobError

worker_folder = None


@dataclass(frozen=True)
class Job:
    """function(**arguments, run_dir=FOLDER) runs in a worker with its own run folder."""
    name: str
    function: Callable
    arguments: dict = field(default_factory=dict)


def core_count():
    return len(os.sched_getaffinity(0))


def claim_folder(run_root, numbers, owner):
    # Folders are named by the pool's own process as well, because two runs
    # on one run root would otherwise share worker-0 and run each other's decks.
    global worker_folder
    worker_folder = Path(run_root) / f"pool-{owner}" / f"worker-{numbers.get()}"
    worker_folder.mkdir(parents=True, exist_ok=True)


def call(job):
    return job.function(**job.arguments, run_dir=worker_folder)


def run_jobs(jobs, workers=None, run_root="build/run", keep_errors=False):
    """Results of the jobs in input order.

    The first failing job raises JobError, unless keep_errors is set, in which
    case a failed job's place holds its JobError and the others run on.
    """
    jobs = list(jobs)
    if not jobs:
        return []
    workers = min(workers or core_count(), len(jobs))
    if workers < 1:
        raise ValueError(f"a pool needs at least one worker, got {workers}")

    context = multiprocessing.get_context()
    numbers = context.Queue()
    for number in range(workers):
        numbers.put(number)

    with ProcessPoolExecutor(max_workers=workers, mp_context=context, initializer=claim_folder,
                             initargs=(run_root, numbers, os.getpid())) as pool:
        futures = [pool.submit(call, job) for job in jobs]
        results = []
        for job, future in zip(jobs, futures):
            try:
                results.append(future.result())
            except Exception as error:
                failure = JobError(f"job {job.name} failed: {type(error).__name__}: {error}")
                if keep_errors:
                    results.append(failure)
                    continue
                for pending in futures:
                    pending.cancel()
                raise failure from error
    return results
