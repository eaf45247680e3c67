"""One pool of ngspice workers for the whole check: as many as the cores this process may use, one thread per
ngspice run; the most expensive waiting deck starts first so the long decks do not end the run alone."""
import heapq
import itertools
import threading


class Future:
    def __init__(self):
        self._ev = threading.Event()
        self._res = self._exc = None

    def set(self, res=None, exc=None):
        self._res, self._exc = res, exc
        self._ev.set()

    def result(self):
        self._ev.wait()
        if self._exc is not None:
            raise self._exc
        return self._res


class Pool:
    def __init__(self, n, runner):
        self.runner = runner
        self.heap = []
        self.cv = threading.Condition()
        self.seq = itertools.count()
        self.closed = False
        self.threads = [threading.Thread(target=self._work, daemon=True) for _ in range(n)]
        for t in self.threads:
            t.start()

    def submit(self, name, bench, analyse=None):
        """Queue a deck; the future gives analyse(wavefile) (or the wavefile). Cost = simulated ns x instances."""
        fut = Future()
        cost = bench.cost()
        with self.cv:
            heapq.heappush(self.heap, (-cost, next(self.seq), name, bench, analyse, fut))
            self.cv.notify()
        return fut

    def _work(self):
        while True:
            with self.cv:
                while not self.heap and not self.closed:
                    self.cv.wait()
                if not self.heap:
                    return
                _, _, name, bench, analyse, fut = heapq.heappop(self.heap)
            try:
                wf = self.runner.run(name, bench)
                fut.set(analyse(wf) if analyse else wf)
            except Exception as e:  # reported by whoever waits on the future
                fut.set(exc=e)

    def close(self):
        with self.cv:
            self.closed = True
            self.cv.notify_all()
        for t in self.threads:
            t.join()
