import centroid

HEADER = "# device,part,parts,x0,y0,x1,y1\n"


def write(tmp_path, rows):
    path = tmp_path / "parts.csv"
    path.write_text(HEADER + "".join(f"{r}\n" for r in rows))
    return str(path)


def unit(name, k, x):
    return f"{name},{k},4,{x},0,{x + 10},5"


def test_common_centroid_in_a_line_is_shared(tmp_path, capsys):
    # a b b a a b b a: both centres at 35 + 5
    order = "abbaabba"
    rows = [unit("x" + c, i, 10 * i) for i, c in enumerate(order)]
    assert centroid.main([write(tmp_path, rows), "--pair", "xa=xb"]) == 0
    assert "shared, 0.000 um" in capsys.readouterr().out


def test_plain_interleave_is_apart_in_either_order(tmp_path, capsys):
    # a b a b a b a b: the b centre lies one unit (10 um) to the right
    rows = [unit("x" + c, i, 10 * i) for i, c in enumerate("abababab")]
    path = write(tmp_path, rows)
    assert centroid.main([path, "--pair", "xa=xb"]) == 1
    assert "apart, 10.000 um" in capsys.readouterr().out
    assert centroid.main([path, "--pair", "xb=xa"]) == 1
    assert "apart, 10.000 um" in capsys.readouterr().out


def test_patterns_and_weights(tmp_path):
    # a wide part on the left balances two narrow ones on the right
    rows = ["xs1,0,1,0,0,20,5", "xo1,0,1,20,0,30,5", "xo2,0,1,30,0,40,5",
            "xs2,0,1,40,0,50,5", "xs3,0,1,50,0,60,5"]
    # xs*: area 100 at 10, 50 at 45, 50 at 55 -> 30; xo?: 25 and 35 -> 30
    assert centroid.main([write(tmp_path, rows), "--pair", "xs*=xo?"]) == 0


def test_missing_file_fails(tmp_path, capsys):
    assert centroid.main([str(tmp_path / "none.csv"), "--pair", "xa=xb"]) == 1
    assert "centroid:" in capsys.readouterr().out


def test_garbled_line_fails(tmp_path, capsys):
    path = write(tmp_path, [unit("xa", 0, 0), "xb,0,4,ten,0,20,5"])
    assert centroid.main([path, "--pair", "xa=xb"]) == 1
    assert "not a number" in capsys.readouterr().out


def test_short_line_and_empty_file_fail(tmp_path):
    assert centroid.main([write(tmp_path, ["xa,0,4,0,0"]), "--pair", "xa=xb"]) == 1
    assert centroid.main([write(tmp_path, []), "--pair", "xa=xb"]) == 1


def test_pattern_that_matches_nothing_fails(tmp_path, capsys):
    path = write(tmp_path, [unit("xa", 0, 0), unit("xb", 1, 10)])
    assert centroid.main([path, "--pair", "xa=xc"]) == 1
    assert "no drawn device matches xc" in capsys.readouterr().out
