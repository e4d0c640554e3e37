# Run-folder set-up of ngspice

import threading

from advota import spice


def test_readers_never_see_a_half_written_file(tmp_path):
    # rewrite the file from four threads while a fifth reads it, as runs that share a folder do
    first = spice.write_spiceinit(tmp_path).read_text()
    stop, seen = threading.Event(), []

    def rewrite():
        while not stop.is_set():
            spice.write_spiceinit(tmp_path)

    def read():
        for _ in range(2000):
            seen.append((tmp_path / ".spiceinit").read_text())
        stop.set()

    writers = [threading.Thread(target=rewrite) for _ in range(4)]
    reader = threading.Thread(target=read)
    for thread in writers + [reader]:
        thread.start()
    for thread in writers + [reader]:
        thread.join()
    partial = [text for text in seen if text != first]
    print(f"{len(seen)} reads, {len(partial)} not the whole file")
    assert not partial
    assert sorted(path.name for path in tmp_path.iterdir()) == [".spiceinit"]
