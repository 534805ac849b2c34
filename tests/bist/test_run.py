import run


def results(tmp_path, cases):
    path = tmp_path / "results.xml"
    path.write_text(f'<testsuites><testsuite name="all">{"".join(cases)}</testsuite></testsuites>')
    return path


def passed(name):
    return f'<testcase classname="march_bench" name="{name}" time="0.1"/>'


def with_child(name, tag, message):
    return f'<testcase name="{name}"><{tag} message="{message}"/></testcase>'


def test_every_test_passed(tmp_path):
    failed, complete = run.judge(results(tmp_path, [passed(name) for name in run.TESTS]))
    assert (failed, complete) == ({}, True)


def test_failure_error_and_skip_count(tmp_path):
    names = list(run.TESTS)
    cases = [passed(name) for name in names[3:]]
    cases += [with_child(names[0], "failure", "wrong address"), with_child(names[1], "error", "x"),
              with_child(names[2], "skipped", "")]
    failed, complete = run.judge(results(tmp_path, cases))
    assert sorted(failed) == sorted(names[:3])
    assert failed[names[0]] == "failure: wrong address"
    assert complete


def test_missing_test_counts_and_breaks_the_run(tmp_path):
    names = list(run.TESTS)
    failed, complete = run.judge(results(tmp_path, [passed(name) for name in names[1:]]))
    assert failed == {names[0]: "did not run"}
    assert not complete


def test_unlisted_test_counts(tmp_path):
    cases = [passed(name) for name in run.TESTS] + [passed("new_test")]
    failed, complete = run.judge(results(tmp_path, cases))
    assert list(failed) == ["new_test"]
    assert complete


def test_test_reported_twice_counts(tmp_path):
    cases = [passed(name) for name in run.TESTS] + [passed(run.TESTS[4])]
    failed, _ = run.judge(results(tmp_path, cases))
    assert list(failed) == [run.TESTS[4]]


def test_missing_or_garbled_results_fail_every_test(tmp_path):
    for path in (tmp_path / "absent.xml", tmp_path / "garbled.xml"):
        if path.name == "garbled.xml":
            path.write_text("<testsuites><testcase name=")
        failed, complete = run.judge(path)
        assert sorted(failed) == sorted(run.TESTS)
        assert not complete
