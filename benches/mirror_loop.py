from loop import main

if __name__ == "__main__":
    # the shunt regulator of cascode_mirror, whose base holds the replica's q1 collector
    main("mirror_loop", "cascode_mirror", "c1r")
