#!/bin/bash
# Run one record deck at one corner in plain ngspice.
# usage: [VDD=1.62] scripts/record.sh benches/records/DECK.sp CORNER [ROOT]
set -e
deck=$1
corner=$2
root=${3:-$(cd "$(dirname "$0")/.." && pwd)}
pdk=${PDK_ROOT:-/opt/pdk}/sky130A

case $corner in
  tt)        process=tt; res=nom;  vdd=1.8;  temp=27 ;;
  slow_cold) process=ss; res=low;  vdd=1.62; temp=0 ;;
  fast_hot)  process=ff; res=high; vdd=1.98; temp=110 ;;
  *) echo "unknown corner $corner"; exit 2 ;;
esac

# let VDD override the corner supply
vdd=${VDD:-$vdd}

# build the deck in a scratch folder beside the record
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
mkdir -p "$work/benches/records"
ln -s "$root/cells" "$work/cells"
cp "$root/benches/client.sp" "$work/benches/"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$work/benches/records/.spiceinit"
out=$work/benches/records/$(basename "$deck")
{
  head -1 "$root/$deck"
  echo ".lib $pdk/libs.tech/combined/sky130.lib.spice $process"
  echo ".include $pdk/libs.tech/combined/continuous/parameters_res_$res.spice"
  echo ".include $pdk/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
  for cell in "$root"/cells/*.sp; do
    case $(basename "$cell") in
      bias_top.sp|bias_core.sp) ;;
      *) echo ".include $cell" ;;
    esac
  done
  echo ".param vdd=$vdd"
  echo ".temp $temp"
  echo ".options reltol=1e-4"
  tail -n +2 "$root/$deck"
} > "$out"

echo "record $(basename "$deck" .sp) at $corner (vdd $vdd V, $temp C)"
cd "$work/benches/records" && ngspice -b "$out" 2>&1 | grep -v '^$'
