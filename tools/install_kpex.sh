#!/usr/bin/env bash
# Install klayout-pex (kpex) into its own venv at <repo>/.venv-kpex.
# klayout-pex needs Python 3.12; it is taken from pyenv (version 3.12.1).
# Idempotent: does nothing when <repo>/.venv-kpex/bin/kpex already runs.
# Works with an empty HOME (pip cache disabled, no user config needed).
set -euo pipefail

KPEX_VERSION="0.6.12"
PY_VERSION="3.12.1"

script_dir="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
repo_root="$(cd "${script_dir}/.." && pwd)"
venv="${repo_root}/.venv-kpex"

if [ -x "${venv}/bin/kpex" ] && "${venv}/bin/kpex" --help >/dev/null 2>&1; then
    echo "install_kpex: ${venv}/bin/kpex already works, nothing to do"
    exit 0
fi

if ! command -v pyenv >/dev/null 2>&1; then
    echo "install_kpex: ERROR: pyenv not found on PATH (need Python ${PY_VERSION} from pyenv)" >&2
    exit 1
fi
py="$(pyenv root)/versions/${PY_VERSION}/bin/python"
if [ ! -x "${py}" ]; then
    echo "install_kpex: ERROR: ${py} is missing; install it with: pyenv install ${PY_VERSION}" >&2
    exit 1
fi

# A half-built venv (kpex missing or broken) is rebuilt from scratch.
rm -rf "${venv}"
"${py}" -m venv "${venv}"
export PIP_NO_CACHE_DIR=1
"${venv}/bin/python" -m pip install --upgrade pip
if ! "${venv}/bin/python" -m pip install "klayout-pex==${KPEX_VERSION}" -c "${script_dir}/kpex-constraints.txt"; then
    echo "install_kpex: ERROR: pip refused klayout-pex==${KPEX_VERSION}; not trying any other version" >&2
    exit 1
fi

if ! "${venv}/bin/kpex" --help >/dev/null 2>&1; then
    echo "install_kpex: ERROR: ${venv}/bin/kpex does not run after install" >&2
    exit 1
fi
echo "install_kpex: installed klayout-pex ${KPEX_VERSION} into ${venv}"
