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


class Pool:
    """Worker processes that outlive one batch, so that several callers (threads) can share the cores."""

    def __init__(self, workers=None, run_root="build/run"):
        self.workers = workers or core_count()
        if self.workers < 1:
            raise ValueError(f"a pool needs at least one worker, got {self.workers}")
        context = multiprocessing.get_context()
        numbers = context.Queue()
        for number in range(self.workers):
            numbers.put(number)
        self.executor = ProcessPoolExecutor(max_workers=self.workers, mp_context=context, initializer=claim_folder,
                                            initargs=(run_root, numbers, os.getpid()))

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def close(self):
        self.executor.shutdown(cancel_futures=True)

    def run(self, jobs, keep_errors=False, label=None, log=None):
        """Results of the jobs in input order.

        The first failing job raises JobError, unless keep_errors is set, in which
        case a failed job's place holds its JobError and the others run on. With
        a log, a line for each finished job gives the counts done and left.
        """
        jobs = list(jobs)
        futures = [self.executor.submit(call, job) for job in jobs]
        results = []
        for done, (job, future) in enumerate(zip(jobs, futures), start=1):
            try:
                results.append(future.result())
            except Exception as error:
                failure = JobError(f"job {job.name} failed: {type(error).__name__}: {error}")
                if not keep_errors:
                    for pending in futures:
                        pending.cancel()
                    raise failure from error
                results.append(failure)
            if log:
                print(f"{label or 'pool'}: {done} of {len(jobs)} done, {len(jobs) - done} left ({job.name})",
                      file=log, flush=True)
        return results


def run_jobs(jobs, workers=None, run_root="build/run", keep_errors=False, label=None, log=None):
    """Results of the jobs in input order, from a pool of their own (see Pool.run)."""
    jobs = list(jobs)
    if not jobs:
        return []
    workers = min(workers or core_count(), len(jobs))
    with Pool(workers, run_root) as pool:
        return pool.run(jobs, keep_errors, label, log)
