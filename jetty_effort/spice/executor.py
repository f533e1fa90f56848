import os
import queue
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from .cache import deck_key
from .session import Children, run_deck, run_plain


class _Folders:
    """Hands each running deck a run folder of its own, wNN, and takes it back after."""

    def __init__(self, root, count, children):
        self.free = queue.Queue()
        self.children = children
        for index in range(count):
            self.free.put(Path(root) / f"w{index:02d}")

    def run(self, deck):
        folder = self.free.get()
        try:
            return (run_plain if deck.plain else run_deck)(deck, folder, self.children)
        finally:
            self.free.put(folder)


def run_decks(decks, cache, runs_root, jobs=None, executor=None, label="decks", stream=sys.stderr):
    """Results of every deck, from the cache or from ngspice; the parent alone writes the cache."""
    jobs = jobs or os.cpu_count()
    results = [None] * len(decks)
    keys = [deck_key(deck) for deck in decks]
    pending = []
    for index, key in enumerate(keys):
        cached = cache.get(key)
        if cached is not None:
            results[index] = cached
        else:
            pending.append(index)
    done = len(decks) - len(pending)
    print(f"{label}: {done} of {len(decks)} decks from the cache", file=stream, flush=True)
    if not pending:
        return results

    children = Children()
    folders = _Folders(runs_root, jobs, children)
    owned = executor is None
    executor = executor or ThreadPoolExecutor(max_workers=jobs)
    futures = {}
    try:
        for index in pending:
            futures[executor.submit(folders.run, decks[index])] = index
        for future in as_completed(futures):
            index = futures[future]
            results[index] = future.result()
            cache.put(keys[index], results[index])
            done += 1
            print(f"{label}: {done} of {len(decks)} decks done", file=stream, flush=True)
    except BaseException:
        # a failed deck or an interruption ends the decks still running, not only those still queued
        for future in futures:
            future.cancel()
        children.stop()
        raise
    finally:
        if owned:
            executor.shutdown(wait=True, cancel_futures=True)
    return results
