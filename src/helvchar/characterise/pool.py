# Arcs of one cell in parallel, on job slots borrowed from make

import os
import re
import sys
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait

# how often a waiting dispatcher looks for a slot that another make job gave back
POLL_S = 0.2


class JobSlots:
    """Extra job slots from GNU make's fifo jobserver.

    The process always owns the slot make started it in. Every further task must hold a token
    read from the jobserver and write it back when it ends, so that the whole build never runs
    more ngspice processes than make's -j allows. Without a fifo jobserver (make -j1, a pipe
    jobserver, or no make at all) there are no extra slots and tasks run one at a time.
    """

    def __init__(self, makeflags=None):
        flags = os.environ.get("MAKEFLAGS", "") if makeflags is None else makeflags
        self.fd = None
        match = re.search(r"--jobserver-auth=fifo:(\S+)", flags)
        if match:
            try:
                self.fd = os.open(match.group(1), os.O_RDWR | os.O_NONBLOCK)
            except OSError as error:
                print(f"helvchar: warning: cannot open make's jobserver {match.group(1)} ({error.strerror}); "
                      f"running one task at a time", file=sys.stderr)

    def take(self):
        """One token, or None when the jobserver has none free now."""
        if self.fd is None:
            return None
        try:
            token = os.read(self.fd, 1)
        except BlockingIOError:
            return None
        return token or None

    def give(self, token):
        os.write(self.fd, token)

    def close(self):
        if self.fd is not None:
            os.close(self.fd)
            self.fd = None


def run_all(tasks, slots=None):
    """Run callables on the process's own slot and on borrowed ones; return their results in order.

    When a task fails, no further task starts; the running ones finish, every token goes back,
    and the first failure is raised.
    """
    tasks = list(tasks)
    own_slots = slots is None
    slots = JobSlots() if own_slots else slots
    results = [None] * len(tasks)
    failure = None
    own_free = True
    running = {}
    started = 0
    with ThreadPoolExecutor(max_workers=max(1, len(tasks))) as executor:
        try:
            while started < len(tasks) or running:

                # start the next task on the own slot or on a borrowed one
                if started < len(tasks) and failure is None:
                    token = None if own_free else slots.take()
                    if own_free or token is not None:
                        if token is None:
                            own_free = False
                        running[executor.submit(tasks[started])] = (started, token)
                        started += 1
                        continue
                if not running:
                    break

                # wait for a task to end, and look again for a borrowed slot now and then
                polling = started < len(tasks) and failure is None and slots.fd is not None
                done, _ = wait(running, timeout=POLL_S if polling else None, return_when=FIRST_COMPLETED)
                for future in done:
                    index, token = running.pop(future)
                    if token is None:
                        own_free = True
                    else:
                        slots.give(token)
                    try:
                        results[index] = future.result()
                    except Exception as error:
                        failure = failure or error
        finally:
            # give back the tokens of tasks that are still running when the dispatcher is interrupted
            for future, (index, token) in running.items():
                if token is not None:
                    wait([future])
                    slots.give(token)
            if own_slots:
                slots.close()
    if failure is not None:
        raise failure
    return results
