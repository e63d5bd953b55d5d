"""Wall time of each stage of a study, printed as it ends."""

import time


class Stages:
    def __init__(self):
        self.times = {}
        self.started = self.tick = time.perf_counter()

    def __call__(self, name):
        now = time.perf_counter()
        self.times[name] = round(now - self.tick, 1)
        print(f"stage {name}: {self.times[name]:.1f} s", flush=True)
        self.tick = now

    def total(self):
        self.times["total"] = round(time.perf_counter() - self.started, 1)
        return self.times["total"]
