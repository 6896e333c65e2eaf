import multiprocessing
import os
import signal
import threading
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from .errors import JobError

STOP_SIGNALS = (signal.SIGTERM, signal.SIGINT)

worker_folder = None


class Stopped(SystemExit):
    """SIGTERM or SIGINT; uncaught, it ends the process with 128 plus the signal number."""

    def __init__(self, number):
        super().__init__(128 + number)
        self.signal_name = signal.Signals(number).name


def raise_stopped(number, frame):
    raise Stopped(number)


def end_worker(number, frame):
    # The executor sends SIGTERM again to the other workers once one has gone. Repeats are ignored so that
    # they cannot cut short the kill of this worker's ngspice.
    signal.signal(signal.SIGTERM, signal.SIG_IGN)
    raise Stopped(number)


def install_handler(handler):
    """The handlers of SIGTERM and SIGINT that handler replaces, to give to restore_handlers."""
    return {number: signal.signal(number, handler) for number in STOP_SIGNALS}


def restore_handlers(handlers):
    for number, handler in handlers.items():
        # None stands for a handler set outside Python, which cannot be put back
        signal.signal(number, signal.SIG_DFL if handler is None else handler)


@dataclass(frozen=True)
class Job:
    """function(**arguments, run_dir=FOLDER) runs in a worker with its own run folder."""
    name: str
    function: Callable
    arguments: dict = field(default_factory=dict)


def core_count():
    return len(os.sched_getaffinity(0))


def claim_folder(run_root, numbers, owner):
    global worker_folder

    # the owner alone takes SIGINT from the terminal and passes a stop on as SIGTERM
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.signal(signal.SIGTERM, end_worker)

    # Folders are named by the pool's own process as well, because two runs
    # on one run root would otherwise share worker-0 and run each other's decks.
    worker_folder = Path(run_root) / f"pool-{owner}" / f"worker-{numbers.get()}"
    worker_folder.mkdir(parents=True, exist_ok=True)


def call(job):
    try:
        return job.function(**job.arguments, run_dir=worker_folder)
    except Stopped as stop:
        # subprocess.run has killed and reaped the job's ngspice on the way out. The worker exits here
        # because the executor would send the stop back as the job's result and take the next job.
        os._exit(stop.code)


class Pool:
    """Worker processes that outlive one batch, so that several callers (threads) can share the cores.

    Made in the main thread, the pool ends its workers and their ngspice runs on SIGTERM or SIGINT and
    raises Stopped in that thread.
    """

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
        self.handlers = {}
        if threading.current_thread() is threading.main_thread():
            self.handlers = install_handler(self.stop)

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

    def close(self):
        try:
            self.executor.shutdown(cancel_futures=True)
        finally:
            self.let_go()

    def let_go(self):
        restore_handlers(self.handlers)
        self.handlers = {}

    def stop(self, number, frame):
        # A second signal goes to the handlers from before the pool; the workers are told once.
        self.let_go()

        # the executor names its worker processes only in a private map, None once it is shut down
        for process in list((self.executor._processes or {}).values()):
            process.terminate()
        raise Stopped(number)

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
